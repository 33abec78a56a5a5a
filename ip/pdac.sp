* benstim source DAC: array and its cascode-gate switches
.subckt pdac VDD VSS VBP VCP P0 P1 P2 P3 P4 Q0 Q1 Q2 Q3 Q4 OUT
Xsw VDD VSS VCP P0 P1 P2 P3 P4 Q0 Q1 Q2 Q3 Q4 G0 G1 G2 G3 G4 T0 T1 T2 T3 T4 pdac_sw
Xarray VDD VSS VBP G0 G1 G2 G3 G4 T0 T1 T2 T3 T4 OUT pdac_array
.ends pdac
