* electrode, shorting, calibration and reset switches
.subckt switches VDD VSS OUT ELEC VMID CALN REFN EL ELB SH SHB CAL CALB RST RSTB

* electrode switch
XMNEL OUT EL ELEC VSS sg13_hv_nmos w=20u l=0.45u ng=2        $ 50 mV at 186 uA: 34 mV worst, ss_cold, ELEC 1.8 V
XMPEL OUT ELB ELEC VDD sg13_hv_pmos w=64u l=0.4u ng=8        $ carries the upper half, where the NMOS loses overdrive

* shorting switch
* closed at power-up (DR17): one phase's charge left on Cdl (0.37 V) must
* fall to a few mV through Rs (1 kOhm) within 40 us, so Ron << Rs
XMNSH ELEC SH VMID VSS sg13_hv_nmos w=8u l=0.45u ng=1        $ with the PMOS, 486 Ohm at ss_cold near VMID (sh_ron)
XMPSH ELEC SHB VMID VDD sg13_hv_pmos w=16u l=0.4u ng=2

* calibration switch
XMNCAL OUT CAL CALN VSS sg13_hv_nmos w=8u l=0.45u ng=1       $ 580 Ohm at ss_cold, whole DAC current in the dump path
XMPCAL OUT CALB CALN VDD sg13_hv_pmos w=16u l=0.4u ng=2

* reset switches, equal on CALN and REFN
XMNRC CALN RST VMID VSS sg13_hv_nmos w=8u l=0.45u ng=1       $ 520 Ohm at ss_cold with 186 uA
XMPRC CALN RSTB VMID VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMNRR REFN RST VMID VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMPRR REFN RSTB VMID VDD sg13_hv_pmos w=16u l=0.4u ng=2

* calibration dummy on REFN
* Held off, with source and drain both on REFN: CAL is on through the
* comparison window, so CALN sees both sides of the calibration switch.
XMNCD REFN VSS REFN VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMPCD REFN VDD REFN VDD sg13_hv_pmos w=16u l=0.4u ng=2

* calibration capacitors
XCCAL CALN VSS cap_cmim w=26u l=26u                           $ 1.01 pF, bottom plate to VSS
XCREF REFN VSS cap_cmim w=26u l=26u

* wire loads
Xwire_caln CALN VSS cparasitic c=50f
Xwire_refn REFN VSS cparasitic c=50f
.ends
