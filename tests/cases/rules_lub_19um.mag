magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 100 100
<< psubdiffcont >>
rect 1900 0 2000 100
<< end >>
