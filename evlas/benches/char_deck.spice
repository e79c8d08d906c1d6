* evlas char: corner @CORNER@ (process @PROCESS@, @VDD@ V, @TEMP@ C) - every cell, arc and
* table point of the corner in one transient: independent testbench instances, each with its
* own supply source, input source and load, measured by .measure statements.
* Written by evlas/char.py from evlas/benches/char_*.spice; do not edit.
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.option noinit
@INCLUDES@
@BODY@
.tran @TSTEP@ @TSTOP@
.end
