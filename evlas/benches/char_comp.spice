* @PIN@ switches with @TRUE@, the other way (dual rail)
V@ID@c @NODE@ 0 PWL(0 @V1@ @T1@n @V1@ @T2@n @V0@ @T3@n @V0@ @T4@n @V1@)
.save i(V@ID@c)
.measure tran @ID@c1 INTEG i(V@ID@c) FROM=@T1@n TO=@T3@n
.measure tran @ID@c2 INTEG i(V@ID@c) FROM=@T3@n TO=@TEND@n
