* @ID@: @CELL@ @KIND@ of @PIN@ (@DIR@ data) to CLK rising, data transition @DSLEW@ ns, clock
* transition @CSLEW@ ns, other inputs @SIDE@.  The data edge crosses 50 % at
* @EDGE@ ns + @SIGN@ @ID@t ns (bisected in the session); CLK (50 %) rises at @TC@ ns.
.param @ID@t=@T@
V@ID@d @ID@d 0 PWL(0 @L0@ @TQ0@n @L0@ @TQ1@n @L1@ @TP0@n @L1@ @TP1@n @L2@ {(@EDGE@ @SIGN@ @ID@t - @HALF@)*1e-9} @L2@ {(@EDGE@ @SIGN@ @ID@t + @HALF@)*1e-9} @L3@)
X@ID@ @PORTS@ @CELL@
.save v(@ID@y) v(@ID@n) i(V@ID@d)
C@ID@y @ID@y 0 @LOAD@p
C@ID@n @ID@n 0 @LOAD@p
.measure tran @ID@vy FIND v(@ID@y) AT=@TCHK@n
.measure tran @ID@vn FIND v(@ID@n) AT=@TCHK@n
.measure tran @ID@q INTEG i(V@ID@d) FROM=@TQA@n TO=@TQB@n
