* Bitline cell model: source-line level, cell resistance, access device with its word line on, 200 fF
.subckt cellmodel SL BL WL VSS r=10k
RCELL SL MID {r}
XACC MID WL BL VSS sg13_lv_nmos w=1u l=0.13u
CBL BL VSS 200f
.ends
