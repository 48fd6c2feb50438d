magic
tech ihp-sg13g2
timestamp 0
<< metal3 >>
rect 0 0 1000 20
rect 0 63 1000 83
<< via2 >>
rect 0 20 1000 40
<< end >>
