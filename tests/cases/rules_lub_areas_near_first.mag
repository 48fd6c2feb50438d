magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 400 0 500 100
rect -1200 0 -1100 100
<< psubdiffcont >>
rect 1000 0 1100 100
<< end >>
