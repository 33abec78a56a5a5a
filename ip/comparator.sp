* clocked comparator: pmos preamp, strongarm latch, sr latch
.subckt comparator VDD VSS VBP INP INN CLK EN OUT

* enable inverter
* EN changes once a search: minimum hv sizes
XMNE ENB EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPE ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* latch clock, CLKB = not (CLK and EN)
* EN low holds the latch in reset whatever CLK does
* stacked pull-down at twice one pull-up's width: edges about equal both ways
XMNC1 CLKB CLK NCLK VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNC2 NCLK EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* drives the latch tail and its four resets
XMPC1 CLKB CLK VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMPC2 CLKB EN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* preamp tail, four unit fingers from VBP: 6 uA
XMF1 FEED VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMF2 FEED VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMF3 FEED VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMF4 FEED VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* enable switch, 22 mV drop at 6 uA
XMEN TAIL ENB FEED VDD sg13_hv_pmos w=2u l=0.4u ng=1

* input pair
* near threshold at 3 uA, gm/Id 13-15 /V; own well at the tail,
* so the side whose gate is at a rail simply turns off;
* fingers keep 0.64 V of VDS at ss_cold with INP at VDD
XMI1 PREP INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4
XMI2 PREN INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4

* diode loads
* gain 3.6-3.8, and a low common mode for the pmos latch
XML1 PREP PREP VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XML2 PREN PREN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* off-state clamps
XMO1 PREP ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMO2 PREN ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* strongarm latch, pmos input, outputs reset low
* It has half a 1 us clock to decide, so its devices are set for
* symmetry, not speed: near-minimum lengths, inputs 2x the cross pair
* LP rises when PREP is the lower input, that is when INP > INN
XMT STAIL CLKB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMS1 XP PREP STAIL VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMS2 XN PREN STAIL VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMS3 LP LN XP VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMS4 LN LP XN VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMS5 LP LN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS6 LN LP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* resets: minimum hv nmos, each only empties one node in half a clock
XMR1 XP CLKB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMR2 XN CLKB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMR3 LP CLKB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMR4 LN CLKB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* latch output inverters
* LP and LN each drive one inverter, in the same state at every
* reset, so the latch load does not depend on the last decision
XMSPN SB LP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMSPP SB LP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMSNN RB LN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMSNP RB LN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* sr latch, nand, inputs active low
* 1u devices: each gate drives only the next gates
* Q = nand(SB, QB)
XMQN1 Q SB Q1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMQN2 Q1 QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMQP1 Q SB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQP2 Q QB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* QB = nand(RB, Q, EN): EN low forces QB high and OUT low
* three nmos in series at 1.5u to keep the pull-down near the two-input one
XMBN1 QB RB B1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMBN2 B1 Q B2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMBN3 B2 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMBP1 QB RB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMBP2 QB Q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMBP3 QB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* output inverter: drives lshift_dn's input and the wire to it
XMON OUT QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOP OUT QB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
.ends
