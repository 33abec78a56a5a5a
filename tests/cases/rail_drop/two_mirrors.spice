* two mirror fingers on VB with their sources on VDD, as Magic extracts them
.subckt rail_case VDD VB OUT
X0 mid1 VB VDD VDD sg13_hv_pmos w=4u l=2u
X1 VDD VB mid2 VDD sg13_hv_pmos w=4u l=2u
X2 OUT VC mid1 VDD sg13_hv_pmos w=8u l=1u
.ends rail_case
