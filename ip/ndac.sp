* benstim sink DAC: array and its cascode-gate switches
.subckt ndac VDD VSS VBN VCN N0 N1 N2 N3 N4 C OUT
Xsw VDD VSS VCN N0 N1 N2 N3 N4 C G0 G1 G2 G3 G4 GC ndac_sw
Xarray VSS VBN G0 G1 G2 G3 G4 GC OUT ndac_array
.ends ndac
