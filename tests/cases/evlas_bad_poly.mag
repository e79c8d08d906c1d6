magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 30 400
rect 70 0 100 400
<< end >>
