V@SRC@ @NODE@ 0 @VALUE@
