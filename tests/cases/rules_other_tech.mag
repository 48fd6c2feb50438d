magic
tech nokit
timestamp 0
<< ndiff >>
rect 0 0 100 100
<< end >>
