* evlas char: corner @CORNER@ (process @PROCESS@, @VDD@ V, @TEMP@ C) - setup and hold of every
* data input of the clocked cells, every table point an independent instance; the session
* (evlas/char.py) alters each instance's data-edge parameter between runs (bisection).
* Written by evlas/char.py from evlas/benches/char_cons*.spice; do not edit.
@MODELS@
.temp @TEMP@
.option noinit klu
@INCLUDES@
Vcvdd cvdd 0 @VDD@
@SHARED@
@BODY@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.end
