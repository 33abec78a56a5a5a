* benstim top: one stimulator channel with its own bias
.include ip/channel.sp
.subckt benstim VDD VDDL VSS IREF VMID ELEC SNK0 SNK1 SNK2 SNK3 SNK4 SRC0 SRC1 SRC2 SRC3 SRC4
+ TRM0 TRM1 TRM2 TRM3 TRM4 CTR EL SH CAL RST CMPCLK CMPEN CMPO

* bias
Xbias VDD VSS IREF VBN VCN VBP VCP bias_dist

* channel
Xch VDD VDDL VSS VMID VBN VCN VBP VCP ELEC SNK0 SNK1 SNK2 SNK3 SNK4 SRC0 SRC1 SRC2 SRC3 SRC4
+ TRM0 TRM1 TRM2 TRM3 TRM4 CTR EL SH CAL RST CMPCLK CMPEN CMPO channel
.ends benstim
