* a kit device that is not a transistor, for the leakage tests
.subckt clamp A VSS
XD VSS A sky130_fd_pr__diode_pw2nd_05v5 area=0.2
.ends clamp
