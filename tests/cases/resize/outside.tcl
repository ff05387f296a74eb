set bitcell_sizes {
    XPD1  {w 0.64  l 0.145}
    XPD2  {w 0.64  l 0.15}
    XPG1  {w 0.42  l 0.45}
    XPG2  {w 0.42  l 0.45}
    XPU1  {w 0.42  l 0.50}
    XPU2  {w 0.42  l 0.50}
}
