* array of one column, as drawn in the schematic
.include budget_column.sp

.subckt sa_array BLS0 RFS0 SAE OUT0 OUTB0 VDD VSS
XSA0 BLS0 RFS0 SAE OUT0 OUTB0 VDD VSS sa_column
.ends sa_array
