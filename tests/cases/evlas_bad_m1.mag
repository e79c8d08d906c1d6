magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 200
rect 220 0 420 200
<< end >>
