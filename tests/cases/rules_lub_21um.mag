magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 200
<< psubdiffcont >>
rect 4200 0 4400 200
<< end >>
