* stand-in for the sink array: no current at any code. The bench has no
* LSB to measure in and must fail.
.subckt ndac_array VSS VBN N0 N1 N2 N3 N4 C OUT
Rleak OUT VSS 1T
.ends ndac_array
