magic
tech ihp-sg13g2
timestamp 0
<< metal4 >>
rect 0 0 1200 1200
rect 1250 100 1266 1200
<< end >>
