* tests/test_views.py: one arc of one cell, simulated on its own (not by evlas char): the
* extracted netlist, a rail-to-rail input ramp, a load capacitor, the waveforms written
* with a fine fixed print step and measured in Python.
$models
.temp $temp
.include $netlist
VDD vdd 0 $vdd
VIN in 0 PWL(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)
XDUT $ports $cell
CL out 0 $load
.tran $step $tstop 0 $step
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata $outfile v(in) v(out)
quit
.endc
.end
