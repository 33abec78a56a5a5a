* stand-in for the sink array: a table of known currents, for the sink_array
* bench's own calculation. Code 0 sinks 0.5 LSB of 6 uA, full scale 31.5 LSB:
* LSB 6 uA, full_scale_ua 189. Worst first: DNL +0.3 at code 5, the next
* -0.2 at 20; INL +0.3 at 5, the next +0.2 at 6 and -0.2 at 20;
* dnl_15_16_lsb +0.05.
.subckt ndac_array VSS VBN N0 N1 N2 N3 N4 C OUT
* a line at VCN, about 1 V, is a one
Bcode code VSS v = u(v(N0, VSS) - 0.5) + 2 * u(v(N1, VSS) - 0.5) + 4 * u(v(N2, VSS) - 0.5)
+ + 8 * u(v(N3, VSS) - 0.5) + 16 * u(v(N4, VSS) - 0.5)
Bsink OUT VSS i = 6u * pwl(v(code, VSS), 0,0.5, 1,1.5, 2,2.5, 3,3.5, 4,4.5, 5,5.8, 6,6.7,
+ 7,7.6, 8,8.5, 9,9.5, 10,10.5, 11,11.5, 12,12.5, 13,13.5, 14,14.5, 15,15.5, 16,16.55,
+ 17,17.5, 18,18.5, 19,19.5, 20,20.3, 21,21.4, 22,22.5, 23,23.5, 24,24.5, 25,25.5,
+ 26,26.5, 27,27.5, 28,28.5, 29,29.5, 30,30.5, 31,31.5)
.ends ndac_array
