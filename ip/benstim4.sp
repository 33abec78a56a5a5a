* benstim4: four stimulator channels on one bias, star-fed
* The pads feed a star node beside bias_dist, which takes its references
* there; channels 1 and 0 sit on its left, 2 and 3 on its right (DR24).
.include ip/channel_pair.sp
.subckt benstim4 VDD VDDL VSS IREF VMID ELEC0 ELEC1 ELEC2 ELEC3 C0_SNK0 C0_SNK1 C0_SNK2 C0_SNK3
+ C0_SNK4 C0_SRC0 C0_SRC1 C0_SRC2 C0_SRC3 C0_SRC4 C0_TRM0 C0_TRM1 C0_TRM2 C0_TRM3 C0_TRM4 C0_CTR
+ C0_EL C0_SH C0_CAL C0_RST C0_CMPCLK C0_CMPEN C0_CMPO C1_SNK0 C1_SNK1 C1_SNK2 C1_SNK3 C1_SNK4
+ C1_SRC0 C1_SRC1 C1_SRC2 C1_SRC3 C1_SRC4 C1_TRM0 C1_TRM1 C1_TRM2 C1_TRM3 C1_TRM4 C1_CTR C1_EL
+ C1_SH C1_CAL C1_RST C1_CMPCLK C1_CMPEN C1_CMPO C2_SNK0 C2_SNK1 C2_SNK2 C2_SNK3 C2_SNK4 C2_SRC0
+ C2_SRC1 C2_SRC2 C2_SRC3 C2_SRC4 C2_TRM0 C2_TRM1 C2_TRM2 C2_TRM3 C2_TRM4 C2_CTR C2_EL C2_SH
+ C2_CAL C2_RST C2_CMPCLK C2_CMPEN C2_CMPO C3_SNK0 C3_SNK1 C3_SNK2 C3_SNK3 C3_SNK4 C3_SRC0
+ C3_SRC1 C3_SRC2 C3_SRC3 C3_SRC4 C3_TRM0 C3_TRM1 C3_TRM2 C3_TRM3 C3_TRM4 C3_CTR C3_EL C3_SH
+ C3_CAL C3_RST C3_CMPCLK C3_CMPEN C3_CMPO

* pads to the star
XRVDDP VDD VDDS Rparasitic r=0.044     $ TopMetal2 200u x 50u, shared: moves bias and channels alike
XRVSSP VSS VSSS Rparasitic r=0.044

* bias, its references at the star
Xbias VDDS VSSS IREF VBN VCN VBP VCP bias_dist

* channels
Xleft VDDS VSSS VDDL VMID VBN VCN VBP VCP ELEC1 ELEC0 C1_SNK0 C1_SNK1 C1_SNK2 C1_SNK3 C1_SNK4
+ C1_SRC0 C1_SRC1 C1_SRC2 C1_SRC3 C1_SRC4 C1_TRM0 C1_TRM1 C1_TRM2 C1_TRM3 C1_TRM4 C1_CTR C1_EL
+ C1_SH C1_CAL C1_RST C1_CMPCLK C1_CMPEN C1_CMPO C0_SNK0 C0_SNK1 C0_SNK2 C0_SNK3 C0_SNK4 C0_SRC0
+ C0_SRC1 C0_SRC2 C0_SRC3 C0_SRC4 C0_TRM0 C0_TRM1 C0_TRM2 C0_TRM3 C0_TRM4 C0_CTR C0_EL C0_SH
+ C0_CAL C0_RST C0_CMPCLK C0_CMPEN C0_CMPO channel_pair
Xright VDDS VSSS VDDL VMID VBN VCN VBP VCP ELEC2 ELEC3 C2_SNK0 C2_SNK1 C2_SNK2 C2_SNK3 C2_SNK4
+ C2_SRC0 C2_SRC1 C2_SRC2 C2_SRC3 C2_SRC4 C2_TRM0 C2_TRM1 C2_TRM2 C2_TRM3 C2_TRM4 C2_CTR C2_EL
+ C2_SH C2_CAL C2_RST C2_CMPCLK C2_CMPEN C2_CMPO C3_SNK0 C3_SNK1 C3_SNK2 C3_SNK3 C3_SNK4 C3_SRC0
+ C3_SRC1 C3_SRC2 C3_SRC3 C3_SRC4 C3_TRM0 C3_TRM1 C3_TRM2 C3_TRM3 C3_TRM4 C3_CTR C3_EL C3_SH
+ C3_CAL C3_RST C3_CMPCLK C3_CMPEN C3_CMPO channel_pair
.ends benstim4
