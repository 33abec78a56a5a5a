* stand-in for the source array: no current at any code. The bench has no
* current to take its steps as shares of and must fail.
.subckt pdac_array VDD VSS VBP G0 G1 G2 G3 G4 T0 T1 T2 T3 T4 OUT
Rleak VDD OUT 1T
.ends pdac_array
