magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 100 100
<< psubdiff >>
rect 500 0 600 100
rect 2100 0 2200 20
rect 2100 80 2200 100
<< psubdiffcont >>
rect 2100 20 2200 80
<< end >>
