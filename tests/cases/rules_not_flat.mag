magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 100 100
<< psubdiffcont >>
rect 200 0 300 100
<< metal1 >>
rect 0 0 1000 100
use rules_tiny_nmos  nmos1
timestamp 0
transform 1 0 0 0 1 0
box -66 -137 66 137
<< end >>
