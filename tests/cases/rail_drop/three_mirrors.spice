* three mirror fingers on VB with their sources on VDD
.subckt rail_case VDD VB OUT
X0 mid1 VB VDD VDD sg13_hv_pmos w=4u l=2u
X1 VDD VB mid2 VDD sg13_hv_pmos w=4u l=2u
X2 mid3 VB VDD VDD sg13_hv_pmos w=4u l=2u
.ends rail_case
