* tests/test_views.py: one arc of one cell, simulated on its own (not by evlas char): the
* extracted netlist, a rail-to-rail ramp on the arc's input (and the opposite ramp on its
* complement rail for a dual-rail input), the side inputs held, every output loaded, one
* instance per sensitising side vector, the waveforms written with a fine fixed print step
* and measured in Python.
$models
.temp $temp
.include $netlist
VDD vdd 0 $vdd
VIN in 0 PWL(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)
VINB inb 0 PWL(0 $vdd $t1 $vdd $t2 0 $t3 0 $t4 $vdd)
$instances
.tran $step $tstop 0 $step
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata $outfile v(in) $outs
quit
.endc
.end
