crosstalk: channel 1's DACs switching inside channel 0's phases on the shared bias rails
* No logic: every control is a bench source at VDDL through 500 Ohm, 2 ns
* edges on the logic's 1 us grid. The deck runs twice, kick = 0 and kick = 1.
.include benches/supplies.inc
.include ip/channel_pair.sp

* timing
* Channel 0's pulse starts 30 us after the supply ramp, so that the rails
* have long settled; at(k) is the logic's edge that starts its cycle k.
.param tdump={tramp + 30.5u}
.param tedge=2n
.func at(k) {tdump + k * 1u + tedge}
.param tstop={at(51)}

* channel 1's kicks: 10 us into each phase, 5 cycles long
.param kick=0
.param kick_cycles=5
.param kick_cat={2 + 10}
.param kick_an={29 + 10}
.csparam tdump_cs={at(0)}
.csparam kick_cat_cs={kick_cat}
.csparam kick_an_cs={kick_an}
.csparam kick_cycles_cs={kick_cycles}

* pads to the star, as in ip/benstim4.sp
XRVDDP vdd vdds Rparasitic r=0.044
XRVSSP vss vsss Rparasitic r=0.044

* circuit
Xbias vdds vsss iref vbn vcn vbp vcp bias_dist
Xleft vdds vsss vddl vmid vbn vcn vbp vcp c1_elec c0_elec
+ c1_snk0 c1_snk1 c1_snk2 c1_snk3 c1_snk4 c1_src0 c1_src1 c1_src2 c1_src3 c1_src4
+ c1_trm0 c1_trm1 c1_trm2 c1_trm3 c1_trm4 c1_ctr c1_el c1_sh c1_cal c1_rst c1_cmpclk c1_cmpen
+ c1_cmpo
+ c0_snk0 c0_snk1 c0_snk2 c0_snk3 c0_snk4 c0_src0 c0_src1 c0_src2 c0_src3 c0_src4
+ c0_trm0 c0_trm1 c0_trm2 c0_trm3 c0_trm4 c0_ctr c0_el c0_sh c0_cal c0_rst c0_cmpclk c0_cmpen
+ c0_cmpo channel_pair
Ccmp0 c0_cmpo 0 10f
Ccmp1 c1_cmpo 0 10f

* electrodes, Vsense0 and Vsense1 the ammeters
Vsense0 c0_elec c0_e0 0
Rs0 c0_e0 c0_e1 1k
Cdl0 c0_e1 vmid 10n
Rct0 c0_e1 vmid 10Meg
Vsense1 c1_elec c1_e0 0
Rs1 c1_e0 c1_e1 1k
Cdl1 c1_e1 vmid 10n
Rct1 c1_e1 vmid 10Meg

* channel 0: one full-scale pulse, code 31, trim 16, fine clear
* cycles: dump 0-1, cathodic 2-21, gap 22-26, dump 27-28, anodic 29-48,
* shorting from 49 (CAL on in its first cycle)
V0snk c0_snkd 0 pwl(0 0 {at(0)} 0 {at(0) + tedge} {vddl} {at(22)} {vddl} {at(22) + tedge} 0)
V0src c0_srcd 0 pwl(0 0 {at(27)} 0 {at(27) + tedge} {vddl} {at(49)} {vddl} {at(49) + tedge} 0)
V0el c0_eld 0 pwl(0 0 {at(2)} 0 {at(2) + tedge} {vddl} {at(22)} {vddl} {at(22) + tedge} 0
+ {at(29)} 0 {at(29) + tedge} {vddl} {at(49)} {vddl} {at(49) + tedge} 0)
V0cal c0_cald 0 pwl(0 0 {at(0)} 0 {at(0) + tedge} {vddl} {at(2)} {vddl} {at(2) + tedge} 0
+ {at(22)} 0 {at(22) + tedge} {vddl} {at(29)} {vddl} {at(29) + tedge} 0
+ {at(49)} 0 {at(49) + tedge} {vddl} {at(50)} {vddl} {at(50) + tedge} 0)
V0sh c0_shd 0 pwl(0 0 {tramp / 2} {vddl} {at(0)} {vddl} {at(0) + tedge} 0 {at(49)} 0 {at(49) + tedge} {vddl})
R0snk0 c0_snkd c0_snk0 500
R0snk1 c0_snkd c0_snk1 500
R0snk2 c0_snkd c0_snk2 500
R0snk3 c0_snkd c0_snk3 500
R0snk4 c0_snkd c0_snk4 500
R0src0 c0_srcd c0_src0 500
R0src1 c0_srcd c0_src1 500
R0src2 c0_srcd c0_src2 500
R0src3 c0_srcd c0_src3 500
R0src4 c0_srcd c0_src4 500
R0trm0 0 c0_trm0 500
R0trm1 0 c0_trm1 500
R0trm2 0 c0_trm2 500
R0trm3 0 c0_trm3 500
R0trm4 c0_srcd c0_trm4 500
R0ctr c0_srcd c0_ctr 500
R0el c0_eld c0_el 500
R0sh c0_shd c0_sh 500
R0cal c0_cald c0_cal 500
R0rst vddl c0_rst 500
R0cmpclk 0 c0_cmpclk 500
R0cmpen 0 c0_cmpen 500

* channel 1: idle, or with kick = 1 its sink on and off in channel 0's
* cathodic phase and its source in the anodic phase, each into its dump path
* CAL stays on one cycle after the DAC turns off, as the logic holds OUT.
.param kick_level={kick * vddl}
V1snk c1_snkd 0 pwl(0 0 {at(kick_cat)} 0 {at(kick_cat) + tedge} {kick_level}
+ {at(kick_cat + kick_cycles)} {kick_level} {at(kick_cat + kick_cycles) + tedge} 0)
V1src c1_srcd 0 pwl(0 0 {at(kick_an)} 0 {at(kick_an) + tedge} {kick_level}
+ {at(kick_an + kick_cycles)} {kick_level} {at(kick_an + kick_cycles) + tedge} 0)
V1cal c1_cald 0 pwl(0 0 {at(kick_cat)} 0 {at(kick_cat) + tedge} {kick_level}
+ {at(kick_cat + kick_cycles + 1)} {kick_level} {at(kick_cat + kick_cycles + 1) + tedge} 0
+ {at(kick_an)} 0 {at(kick_an) + tedge} {kick_level}
+ {at(kick_an + kick_cycles + 1)} {kick_level} {at(kick_an + kick_cycles + 1) + tedge} 0)
R1snk0 c1_snkd c1_snk0 500
R1snk1 c1_snkd c1_snk1 500
R1snk2 c1_snkd c1_snk2 500
R1snk3 c1_snkd c1_snk3 500
R1snk4 c1_snkd c1_snk4 500
R1src0 c1_srcd c1_src0 500
R1src1 c1_srcd c1_src1 500
R1src2 c1_srcd c1_src2 500
R1src3 c1_srcd c1_src3 500
R1src4 c1_srcd c1_src4 500
R1trm0 0 c1_trm0 500
R1trm1 0 c1_trm1 500
R1trm2 0 c1_trm2 500
R1trm3 0 c1_trm3 500
R1trm4 c1_srcd c1_trm4 500
R1ctr c1_srcd c1_ctr 500
R1el 0 c1_el 500
R1sh vddl c1_sh 500
R1cal c1_cald c1_cal 500
R1rst vddl c1_rst 500
R1cmpclk 0 c1_cmpclk 500
R1cmpen 0 c1_cmpen 500

* KLU solver and a 50 ns step limit
* The net changes are a few hundredths of a percent: with 200 ns steps, as
* in the system bench, they came out up to 0.006 pp away from a 20 ns run,
* with 50 ns within 0.002 pp for 15% more CPU time (doc/crosstalk.md).
.option method=gear reltol=1e-4 klu
.tran 20n {tstop} 0 50n

* figures
.include benches/crosstalk.ctl
.end
