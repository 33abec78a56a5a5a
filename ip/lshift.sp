* 1.2 V to 3.3 V level shifter
.subckt lshift VDDL VDD VSS IN OUT OUTB

* input inverter
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs
XMN1 XB IN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1        $ 2x MP1 at mid-rail, ss_cold, VDDL 1.08 V
XMN2 X INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1        $ 3x MP2

* cross-coupled loads
XMP1 XB X VDD VDD sg13_hv_pmos w=1u l=1u ng=1            $ XB rise sets the fall delay
XMP2 X XB VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1          $ weak: X only turns MP1 off
XMNK X XB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1       $ holds X at VSS while XB is high, fights no edge

* power-up bias
* With VDDL absent both pull-downs are off and the latch decides during the
* VDD ramp. XB is tied to VDD and X to VSS through gate capacitance, so XB
* follows VDD, OUT stays low and the keeper takes X to VSS.
XMCB VDD XB VDD VDD sg13_hv_pmos w=2u l=2u ng=1          $ 18 fF to VDD
XMCX VSS X VSS VSS sg13_hv_nmos w=2u l=2u ng=1           $ 18 fF to VSS above threshold, 7 fF below

* output buffer
XMN3 OUT XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       $ 150 fF of switch gates
XMP3 OUT XB VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XMN4 OUTB OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP4 OUTB OUT VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
.ends
