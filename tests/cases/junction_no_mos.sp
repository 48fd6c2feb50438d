* Test input: an extraction with capacitors only
.subckt flat
X2 a_4_4# bls0 cap_cmim l=5.1u w=5.1u
C0 a_4_4# bls0 2.5f
.ends
