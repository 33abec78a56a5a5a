* a 1 kOhm resistor as the sink array, for the gm/I deck with the kit's bias,
* and the three mirror fingers that the layout's slots are counted against
.subckt ndac_array VSS VBN N0 N1 N2 N3 N4 C OUT
R1 OUT VSS 1k
.ends ndac_array
.subckt rail_case VDD VB OUT
X0 mid1 VB VDD VDD sg13_hv_pmos w=4u l=2u
X1 VDD VB mid2 VDD sg13_hv_pmos w=4u l=2u
X2 mid3 VB VDD VDD sg13_hv_pmos w=4u l=2u
.ends rail_case
