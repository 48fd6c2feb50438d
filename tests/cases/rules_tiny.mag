magic
tech ihp-sg13g2
timestamp 1798124008
<< checkpaint >>
rect -1300 -600 1900 1541
rect -1000 -1000 1607 -600
rect -507 -1007 1607 -1000
<< psubdiff >>
rect 493 100 607 107
rect 493 0 500 100
rect 600 0 607 100
rect 493 -7 607 0
<< psubdiffcont >>
rect 500 0 600 100
<< metal1 >>
rect -300 525 900 541
rect -300 400 900 500
rect 500 100 600 105
rect 500 -5 600 0
use rules_tiny_nmos  nmos1
timestamp 1798124008
transform 1 0 66 0 1 137
box -66 -137 66 137
<< end >>
