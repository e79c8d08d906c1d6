* tests/test_extracted.py: a threshold gate's first decision after precharge with a slow CLK
* edge.  Two instances of the extracted cell, s = T-1 (Y must fall) and s = T (Y_N must
* fall) on the lowest-numbered inputs, CLK rising from 0.2 ns with a $ramp ns ramp
* (0-100 %), both outputs loaded; the outputs read 4.8 ns later.
$models
.temp $temp
.include $netlist
VDD vdd 0 $vdd
VCLK clk 0 PWL(0 0 0.2n 0 $t1 $vdd)
XLOSE $ports_lose $cell
XWIN $ports_win $cell
CL1 lose_y 0 $load
CL2 lose_yn 0 $load
CL3 win_y 0 $load
CL4 win_yn 0 $load
.tran 2p 5n
.control
run
meas tran lose_y FIND v(lose_y) AT=5n
meas tran lose_yn FIND v(lose_yn) AT=5n
meas tran win_y FIND v(win_y) AT=5n
meas tran win_yn FIND v(win_yn) AT=5n
quit
.endc
.end
