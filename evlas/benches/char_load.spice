C@ID@@NAME@ @NODE@ 0 @LOAD@p
