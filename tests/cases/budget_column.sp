* one column
.subckt sa_column BLS RFS SAE OUT OUTB VDD VSS
XMP1 OUT OUTB PS VDD sg13_lv_pmos w=0.6u l=0.2u ng=1
XMN1 OUT OUTB X VSS sg13_lv_nmos w=1u l=0.2u ng=1
XMN3 X IN COM VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMN4 Y INB COM VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMF COM SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCB IN BLS cap_cmim w=5.1u l=5.1u
.ends sa_column
