magic
tech ihp-sg13g2
timestamp 0
<< dnwell >>
rect -500 -500 500 500
<< ndiff >>
rect 0 0 100 100
<< psubdiffcont >>
rect 200 0 300 100
<< end >>
