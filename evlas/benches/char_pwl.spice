V@NAME@ @NODE@ 0 PWL(@POINTS@)
