set bitcell_sizes {
    XPD1  {w 0.64  l 0.15}
