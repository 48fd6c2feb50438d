magic
tech ihp-sg13g2
timestamp 0
<< metal2 >>
rect 0 0 50 1000
rect 70 400 86 1000
rect 73 0 89 400
<< end >>
