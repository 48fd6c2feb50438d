magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 100 100
<< psubdiffcont >>
rect 2000 0 2100 100
<< end >>
