* tests/test_models.py: drain currents of the FETs evlas netlists use, one instance per
* line, each with its own gate and drain sources; the models of one library section (the
* FET-only library or the kit's combined one); random draws of the mismatch sections from seed
* $seed.
.option seed=$seed
$models
.temp $temp
VDD vdd 0 $vdd
$devices
.control
set numdgt=12
op
print $currents
.endc
.end
