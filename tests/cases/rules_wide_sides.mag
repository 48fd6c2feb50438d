magic
tech ihp-sg13g2
timestamp 0
<< metal2 >>
rect 0 0 1000 1000
rect -37 0 -21 1000
rect 1022 0 1038 1000
rect 0 1023 1000 1039
rect 0 -36 1000 -20
<< end >>
