* @ID@: @CELL@ static, inputs @STATE@: leakage from VPWR (and VPB) and the output levels.
V@ID@dd @ID@vdd 0 @VDD@
@SOURCES@
X@ID@ @PORTS@ @CELL@
.save i(V@ID@dd) @SAVES@
.measure tran @ID@i FIND i(V@ID@dd) AT=@T0@n
@MEASURES@
