magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect -1500 0 -1400 100
<< psubdiffcont >>
rect -500 0 -400 100
<< metal1 >>
rect 0 0 1000 100
rect 0 122 1000 138
rect 0 300 1000 330
rect 0 350 1000 366
rect 0 600 1000 700
rect 0 720 100 736
rect 2000 0 3200 1200
rect 3260 0 3276 1200
<< metal2 >>
rect 0 1000 1000 1040
rect 0 1064 1000 1080
<< metal7 >>
rect 0 2000 6000 2600
rect 0 3100 6000 3300
rect 0 4000 6000 4600
rect 0 5000 5000 5200
<< end >>
