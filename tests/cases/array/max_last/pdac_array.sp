* stand-in for the source array: a table of known currents, for the array
* bench's own calculation. Trim 0 gives 186 uA; each step is 0.8% of it but
* the step into code 5, 0.5% (step_min_pct), the step into code 20, 1.1%
* (step_max_pct), and the step into code 16, 0.7% (step_15_16_pct);
* trim_range_pct 24.7.
.subckt pdac_array VDD VSS VBP G0 G1 G2 G3 G4 T0 T1 T2 T3 T4 OUT
* a trim line at VCP, about 1.2 V under VDD, is a one
Bcode code VSS v = u(v(VDD, T0) - 0.5) + 2 * u(v(VDD, T1) - 0.5) + 4 * u(v(VDD, T2) - 0.5)
+ + 8 * u(v(VDD, T3) - 0.5) + 16 * u(v(VDD, T4) - 0.5)
Bsrc VDD OUT i = 186u * pwl(v(code, VSS), 0,1.000000, 1,1.008000, 2,1.016000,
+ 3,1.024000, 4,1.032000, 5,1.037000, 6,1.045000, 7,1.053000, 8,1.061000, 9,1.069000,
+ 10,1.077000, 11,1.085000, 12,1.093000, 13,1.101000, 14,1.109000, 15,1.117000,
+ 16,1.124000, 17,1.132000, 18,1.140000, 19,1.148000, 20,1.159000, 21,1.167000,
+ 22,1.175000, 23,1.183000, 24,1.191000, 25,1.199000, 26,1.207000, 27,1.215000,
+ 28,1.223000, 29,1.231000, 30,1.239000, 31,1.247000)
.ends pdac_array
