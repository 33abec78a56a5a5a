* benstim bias distribution: wide-swing cascode rails from IREF
.subckt bias_dist VDD VSS IREF VBN VCN VBP VCP

* nmos reference, low-voltage cascode
* unit of 4 fingers 3u/4u at 1.5 uA each: the sink finger
XMNR  NR   IREF VSS VSS sg13_hv_nmos w=12u l=4u ng=4
* cascode finger 6u/1u: VDSsat 0.11 V at ss_cold
XMNRC IREF VCN  NR  VSS sg13_hv_nmos w=24u l=1u ng=4
* 20 kOhm with CBN: keeps the reference pin's noise off VBN
XRBN  IREF VBN  VSS rhigh w=0.5u l=7.5u

* feeder of the pmos reference
* cascoded so that its VDS equals the reference's floor; a plain copy runs 5.7% high
XMNF  NF   VBN VSS VSS sg13_hv_nmos w=12u l=4u ng=4
XMNFC VBP  VCN NF  VSS sg13_hv_nmos w=24u l=1u ng=4

* pmos reference, low-voltage cascode
* unit of 4 fingers 4u/2u at 1.5 uA each: the source finger
XMPR  PR   VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
* cascode finger 8u/1u: VDSsat 0.12 V at ss_cold
XMPRC VBP  VCP PR  VDD sg13_hv_pmos w=32u l=1u ng=4

* vcp leg
* plain copy: its current only sets a level
XMNP  VCP  VBN VSS VSS sg13_hv_nmos w=12u l=4u ng=4
* level device: floor 1.33-1.38 x VDSsat over the corners
XMPL  VCP  VCP VDD VDD sg13_hv_pmos w=2u l=1u ng=1

* vcn leg
* plain copy: its current only sets a level
XMPN  VCN  VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
* level device: floor 1.28-1.42 x VDSsat over the corners
XMNL  VCN  VCN VSS VSS sg13_hv_nmos w=0.65u l=1u ng=1

* start-up
* Conducts only while VCN sits below VBN, which happens in the state
* without current: it then pulls VBP down and the vcn leg starts. In
* operation VGS is -0.18 V or less at every corner.
XMSU  VBP  VBN VCN VSS sg13_hv_nmos w=0.5u l=1u ng=1

* decoupling
* 5 pF on the mirror gates, 10 pF on the cascode gates, which the
* DAC switches load
XCBN VBN VSS cap_cmim w=58u l=58u
XCCN VCN VSS cap_cmim w=82u l=82u
XCBP VBP VDD cap_cmim w=58u l=58u
XCCP VCP VDD cap_cmim w=82u l=82u
.ends bias_dist
