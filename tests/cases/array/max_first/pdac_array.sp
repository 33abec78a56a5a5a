* stand-in for the source array: a table of known currents, for the array
* bench's own calculation. Trim 0 gives 186 uA (full_scale_ua 186,
* finger_ua 1.5); each step is 0.8% of it but the step into code 5, 1.1%
* (step_max_pct), the step into code 20, 0.5% (step_min_pct), and the step
* into code 16, 0.9% (step_15_16_pct); trim_range_pct 24.9.
.subckt pdac_array VDD VSS VBP G0 G1 G2 G3 G4 T0 T1 T2 T3 T4 OUT
* a trim line at VCP, about 1.2 V under VDD, is a one
Bcode code VSS v = u(v(VDD, T0) - 0.5) + 2 * u(v(VDD, T1) - 0.5) + 4 * u(v(VDD, T2) - 0.5)
+ + 8 * u(v(VDD, T3) - 0.5) + 16 * u(v(VDD, T4) - 0.5)
Bsrc VDD OUT i = 186u * pwl(v(code, VSS), 0,1.000000, 1,1.008000, 2,1.016000,
+ 3,1.024000, 4,1.032000, 5,1.043000, 6,1.051000, 7,1.059000, 8,1.067000, 9,1.075000,
+ 10,1.083000, 11,1.091000, 12,1.099000, 13,1.107000, 14,1.115000, 15,1.123000,
+ 16,1.132000, 17,1.140000, 18,1.148000, 19,1.156000, 20,1.161000, 21,1.169000,
+ 22,1.177000, 23,1.185000, 24,1.193000, 25,1.201000, 26,1.209000, 27,1.217000,
+ 28,1.225000, 29,1.233000, 30,1.241000, 31,1.249000)
.ends pdac_array
