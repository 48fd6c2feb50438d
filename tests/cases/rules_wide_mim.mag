magic
tech ihp-sg13g2
timestamp 0
<< mimcap >>
rect 0 0 500 500
<< metal5 >>
rect 523 0 543 500
<< end >>
