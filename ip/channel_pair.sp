* two channels on one side of the bias, each fed from the star by its own supply branch
* Estimated wiring, the kit's Rparasitic and cparasitic: the channels sit 250 um
* apart, the near one's centre 125 um from the star, the far one's 375 um. Sheet
* resistances from the kit's Magic extraction rules (TopMetal2 11, TopMetal1 18,
* Metal4 88 mOhm/sq).
.include ip/channel.sp
.subckt channel_pair VDDS VSSS VDDL VMID VBN VCN VBP VCP ELECN ELECF N_SNK0 N_SNK1 N_SNK2 N_SNK3
+ N_SNK4 N_SRC0 N_SRC1 N_SRC2 N_SRC3 N_SRC4 N_TRM0 N_TRM1 N_TRM2 N_TRM3 N_TRM4 N_CTR N_EL N_SH
+ N_CAL N_RST N_CMPCLK N_CMPEN CMPON F_SNK0 F_SNK1 F_SNK2 F_SNK3 F_SNK4 F_SRC0 F_SRC1 F_SRC2
+ F_SRC3 F_SRC4 F_TRM0 F_TRM1 F_TRM2 F_TRM3 F_TRM4 F_CTR F_EL F_SH F_CAL F_RST F_CMPCLK F_CMPEN
+ CMPOF

* supply branches, star to channel pin and on to the arrays
* Each channel has its own VDD and VSS branch, so its rail moves only with its
* own current. The sink's branch carries 210 uA in the search, 186 uA in the
* cathodic and 24 uA in the anodic phase: each ohm costs about 0.024% of charge
* (DR28), so star to sink sources is held under 0.5 Ohm.
XRVDDN VDDS VDDN Rparasitic r=0.17     $ TopMetal2 125u x 20u (0.069) + TopMetal1 strap 100u x 20u (0.09) + vias
XRVSSN VSSS VSSN Rparasitic r=0.17     $ as VDD: the sink's path, 0.20 Ohm at 85 C
XRVDDF VDDS VDDF Rparasitic r=0.31     $ TopMetal2 375u x 20u (0.206) + the same strap and vias
XRVSSF VSSS VSSF Rparasitic r=0.31     $ the sink's path, 0.37 Ohm at 85 C, under 0.5

* bias rails' run, daisy-chained past both channels
* Gate lines carry no DC current; the run's RC and capacitance shape each
* channel's turn-on kick.
XRBNN VBN VBNN Rparasitic r=5.5        $ Metal4 2u wide, 125u
XCBNN VBNN VSSN cparasitic c=15f       $ 0.12 fF/um
XRBNF VBNN VBNF Rparasitic r=11        $ Metal4 2u wide, 250u
XCBNF VBNF VSSF cparasitic c=30f
XRCNN VCN VCNN Rparasitic r=5.5
XCCNN VCNN VSSN cparasitic c=15f
XRCNF VCNN VCNF Rparasitic r=11
XCCNF VCNF VSSF cparasitic c=30f
XRBPN VBP VBPN Rparasitic r=5.5
XCBPN VBPN VSSN cparasitic c=15f
XRBPF VBPN VBPF Rparasitic r=11
XCBPF VBPF VSSF cparasitic c=30f
XRCPN VCP VCPN Rparasitic r=5.5
XCCPN VCPN VSSN cparasitic c=15f
XRCPF VCPN VCPF Rparasitic r=11
XCCPF VCPF VSSF cparasitic c=30f

* channels
Xnear VDDN VDDL VSSN VMID VBNN VCNN VBPN VCPN ELECN N_SNK0 N_SNK1 N_SNK2 N_SNK3 N_SNK4 N_SRC0
+ N_SRC1 N_SRC2 N_SRC3 N_SRC4 N_TRM0 N_TRM1 N_TRM2 N_TRM3 N_TRM4 N_CTR N_EL N_SH N_CAL N_RST
+ N_CMPCLK N_CMPEN CMPON channel
Xfar VDDF VDDL VSSF VMID VBNF VCNF VBPF VCPF ELECF F_SNK0 F_SNK1 F_SNK2 F_SNK3 F_SNK4 F_SRC0
+ F_SRC1 F_SRC2 F_SRC3 F_SRC4 F_TRM0 F_TRM1 F_TRM2 F_TRM3 F_TRM4 F_CTR F_EL F_SH F_CAL F_RST
+ F_CMPCLK F_CMPEN CMPOF channel
.ends channel_pair
