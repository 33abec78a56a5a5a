* benstim channel: both DACs, switches, calibration node pair, comparator and shifters
* The bias rails come in as ports, so four channels can share one bias_dist.
.include ip/ndac.sp
.include ip/pdac.sp
.include ip/lshift_on.sp
.subckt channel VDD VDDL VSS VMID VBN VCN VBP VCP ELEC SNK0 SNK1 SNK2 SNK3 SNK4
+ SRC0 SRC1 SRC2 SRC3 SRC4 TRM0 TRM1 TRM2 TRM3 TRM4 CTR EL SH CAL RST CMPCLK CMPEN CMPO

* current DACs
Xsnk VDD VSS VBN VCN SNKH0 SNKH1 SNKH2 SNKH3 SNKH4 CTRH OUT ndac
Xsrc VDD VSS VBP VCP SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 TRMH0 TRMH1 TRMH2 TRMH3 TRMH4 OUT pdac

* switches and calibration node
Xsw VDD VSS OUT ELEC VMID CALN REFN ELH ELB SHH SHB CALH CALB RSTH RSTB switches

* comparator
Xcmp VDD VSS VBP CALN REFN CMPCLKH CMPENH CMPH comparator
Xdn VDD VDDL VSS CMPH CMPO lshift_dn

* level shifters
Xlssnk0 VDDL VDD VSS SNK0 SNKH0 SNKB0 lshift
Xlssnk1 VDDL VDD VSS SNK1 SNKH1 SNKB1 lshift
Xlssnk2 VDDL VDD VSS SNK2 SNKH2 SNKB2 lshift
Xlssnk3 VDDL VDD VSS SNK3 SNKH3 SNKB3 lshift
Xlssnk4 VDDL VDD VSS SNK4 SNKH4 SNKB4 lshift
Xlssrc0 VDDL VDD VSS SRC0 SRCH0 SRCB0 lshift
Xlssrc1 VDDL VDD VSS SRC1 SRCH1 SRCB1 lshift
Xlssrc2 VDDL VDD VSS SRC2 SRCH2 SRCB2 lshift
Xlssrc3 VDDL VDD VSS SRC3 SRCH3 SRCB3 lshift
Xlssrc4 VDDL VDD VSS SRC4 SRCH4 SRCB4 lshift
Xlstrm0 VDDL VDD VSS TRM0 TRMH0 TRMB0 lshift
Xlstrm1 VDDL VDD VSS TRM1 TRMH1 TRMB1 lshift
Xlstrm2 VDDL VDD VSS TRM2 TRMH2 TRMB2 lshift
Xlstrm3 VDDL VDD VSS TRM3 TRMH3 TRMB3 lshift
Xlstrm4 VDDL VDD VSS TRM4 TRMH4 TRMB4 lshift
Xlsctr VDDL VDD VSS CTR CTRH CTRB lshift
Xlsel VDDL VDD VSS EL ELH ELB lshift
Xlssh VDDL VDD VSS SH SHH SHB lshift_on
Xlscal VDDL VDD VSS CAL CALH CALB lshift
Xlsrst VDDL VDD VSS RST RSTH RSTB lshift_on
Xlscmpclk VDDL VDD VSS CMPCLK CMPCLKH CMPCLKB lshift
Xlscmpen VDDL VDD VSS CMPEN CMPENH CMPENB lshift

* estimated wire loads of the routes between blocks; the two drawn arrays
* bring their own
* OUT from the arrays' buses to the switches
XwOUT OUT VSS cparasitic c=50f
* VBN from the bias to the sink array, as VBP below
XwVBN VBN VSS cparasitic c=75f
* VCN along the sink's cascode-gate switches, as VCP below
XwVCN VCN VSS cparasitic c=150f
* VBP from the bias to the source array and the comparator's tail
XwVBP VBP VSS cparasitic c=75f
* VCP along the source's cascode-gate switches
XwVCP VCP VSS cparasitic c=150f
.ends channel
