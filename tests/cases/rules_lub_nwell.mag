magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -1000 -1000 -200 1000
rect -5000 -1000 -3000 1000
<< ndiff >>
rect -1000 0 100 100
rect -4500 0 -4400 100
<< psubdiffcont >>
rect 500 0 600 100
rect -4000 0 -3900 100
<< end >>
