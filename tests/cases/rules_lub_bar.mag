magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 4200 100
<< psubdiffcont >>
rect -200 0 -100 100
rect 4300 0 4400 100
<< end >>
