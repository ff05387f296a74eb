* a call of a subcircuit that is not there, for the leakage tests
.subckt pair IN OUT VDD VSS
x1 IN MID VDD VSS inv
x2 MID OUT VDD VSS inv
.ends pair
