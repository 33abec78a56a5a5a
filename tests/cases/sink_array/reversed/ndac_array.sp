* stand-in for the sink array: an ideal array that sources its current into
* OUT instead of sinking it. Full scale is below code 0 and the bench must fail.
.subckt ndac_array VSS VBN N0 N1 N2 N3 N4 C OUT
* a line at VCN, about 1 V, is a one
Bcode code VSS v = u(v(N0, VSS) - 0.5) + 2 * u(v(N1, VSS) - 0.5) + 4 * u(v(N2, VSS) - 0.5)
+ + 8 * u(v(N3, VSS) - 0.5) + 16 * u(v(N4, VSS) - 0.5)
Bsource OUT VSS i = -6u * (0.5 + v(code, VSS))
.ends ndac_array
