magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 6000 600
rect 0 1000 5500 1200
<< end >>
