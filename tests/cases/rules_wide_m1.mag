magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 2000 62
rect 500 104 702 136
<< end >>
