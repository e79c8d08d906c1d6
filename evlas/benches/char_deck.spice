* evlas char: corner @CORNER@ (process @PROCESS@, @VDD@ V, @TEMP@ C) - every cell, arc and
* table point of the corner in one transient: independent testbench instances, each with its
* own supply, input source and load, measured by .measure statements.
* Written by evlas/char.py from evlas/benches/char_*.spice; do not edit.
@MODELS@
.temp @TEMP@
* klu: the sparse solver for this large matrix; acct prints the run statistics
.option noinit acct klu
@INCLUDES@

* Time grid: every input edge of every instance starts at one of two times.  A PWL source on
* an isolated node puts breakpoints 1 ps after each edge and then geometrically further apart
* (ratio 1.15) up to 4 ns after it, at most 20 ps apart while the slowest input still ramps
* (and 0.4 ns more), where light loads switch fast.  Fast and slow points alike are then
* resolved to about 1 % of an independent fine-step run, without a 1 ps step everywhere (the
* step is shared by all instances); elsewhere the step is at most @TMAX@.
Vgrid evlas_grid 0 PWL(@GRID@)
Rgrid evlas_grid 0 1k
@BODY@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.end
