magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 1000 100
rect 0 120 1000 220
<< end >>
