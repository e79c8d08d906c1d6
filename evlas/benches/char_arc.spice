* @ID@: @CELL@ @PIN@ -> @OUT@ (@SENSE@, side inputs @SIDE@), input transition @SLEW@ ns,
* load @LOAD@ pF.  Input edge 1 (@EDGE1@) at @T1@ ns, edge 2 back at @T3@ ns, ramps of @RAMP@ ns
* (@SLEW@ ns between 20 % and 80 %).  Window 1 = [@T1@, @T3@] ns, window 2 = [@T3@, @TEND@] ns;
* each delay and transition is the first crossing within its window (TD), whatever the output
* did before it (a bistable DCVS output may settle from the other state at the start).
V@ID@dd @ID@vdd 0 @VDD@
V@ID@in @ID@in 0 PWL(0 @V0@ @T1@n @V0@ @T2@n @V1@ @T3@n @V1@ @T4@n @V0@)
@SIDES@
X@ID@ @PORTS@ @CELL@
C@ID@ @ID@out 0 @LOAD@p
.save v(@ID@in) v(@ID@out) i(V@ID@dd) i(V@ID@in)
.measure tran @ID@d1 TRIG v(@ID@in) VAL=@VMID@ TD=@T1@n @DIR1@=1 TARG v(@ID@out) VAL=@VMID@ TD=@T1@n @ODIR1@=1
.measure tran @ID@d2 TRIG v(@ID@in) VAL=@VMID@ TD=@T3@n @DIR2@=1 TARG v(@ID@out) VAL=@VMID@ TD=@T3@n @ODIR2@=1
.measure tran @ID@t1 TRIG v(@ID@out) VAL=@VA1@ TD=@T1@n @ODIR1@=1 TARG v(@ID@out) VAL=@VB1@ TD=@T1@n @ODIR1@=1
.measure tran @ID@t2 TRIG v(@ID@out) VAL=@VA2@ TD=@T3@n @ODIR2@=1 TARG v(@ID@out) VAL=@VB2@ TD=@T3@n @ODIR2@=1
.measure tran @ID@e1 INTEG i(V@ID@dd) FROM=@T1@n TO=@T3@n
.measure tran @ID@e2 INTEG i(V@ID@dd) FROM=@T3@n TO=@TEND@n
.measure tran @ID@q1 INTEG i(V@ID@in) FROM=@T1@n TO=@T3@n
.measure tran @ID@q2 INTEG i(V@ID@in) FROM=@T3@n TO=@TEND@n
.measure tran @ID@s0 FIND v(@ID@out) AT=@T0@n
.measure tran @ID@s1 FIND v(@ID@out) AT=@T3@n
.measure tran @ID@s2 FIND v(@ID@out) AT=@TEND@n
