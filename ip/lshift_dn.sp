* 3.3 V to 1.2 V level shifter, non-inverting
.subckt lshift_dn VDD VDDL VSS IN OUT
* VDD is not used: both stages run from VDDL

* input inverter on VDDL, gates take the 3.3 V swing
* 3 V gate drive: a narrow nmos suffices
XMN1 INB IN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
* only 1.08 V of drive at ss_cold
XMP1 INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1

* output inverter
* 1.08 V drive at ss_cold into 10 fF
XMN2 OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP2 OUT INB VDDL VDDL sg13_hv_pmos w=3u l=0.4u ng=1
.ends
