* one mirror finger on VB where the layout has two
.subckt rail_case VDD VB OUT
X0 mid1 VB VDD VDD sg13_hv_pmos w=4u l=2u
X1 VDD VDD mid2 VDD sg13_hv_pmos w=4u l=2u
.ends rail_case
