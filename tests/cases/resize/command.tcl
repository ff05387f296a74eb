file delete nominal.spice
set bitcell_sizes {}
