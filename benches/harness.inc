* whole-circuit harness: ramped supplies, reference, the IP and its logic in d_cosim
.include ip/benstim.sp

* supplies and references
* tramp: the supply ramp; a deck may set another after the include
.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddl vddl 0 pwl(0 0 {tramp / 2} {vddl})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 {tramp} {vdd/2})
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit
Xdut vdd vddl vss iref vmid elec snk0 snk1 snk2 snk3 snk4 src0 src1 src2 src3 src4
+ trm0 trm1 trm2 trm3 trm4 ctr el sh cal rst cmpclk cmpen cmpo benstim

* bench inputs: clock, reset, stim, fine and amplitude 31, through 1 kOhm
* Stim rises 3.7 us after cal_done at VDD = 3.0 V, where reset is released
* last; the logic's own counts (build/rtl/counts.inc, from make rtl) give the
* search's and the pulse's lengths. A deck that sets pulses to 2 or 3 gets a
* stim edge 5 us after each pulse ends. fine rises at tfine; by default it is
* set from the start.
.include $ROOT/build/rtl/counts.inc
.param pulses=1
.param tfine=1n
.param tstim1={tramp + (search_cycles + 3.2) * 1u}
.param tstim2={tstim1 + (pulse_cycles + 5) * 1u}
.param tstim3={tstim2 + (pulse_cycles + 5) * 1u}
.param tstim2_at={pulses >= 2 ? tstim2 : 1}
.param tstim3_at={pulses >= 3 ? tstim3 : 2}
Vclk clks 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
Vrst rsts 0 pwl(0 0 {tramp * 3.0 / vdd} 0 {tramp * 3.0 / vdd + 2n} {vddl})
Vstim stims 0 pwl(0 0 {tstim1} 0 {tstim1 + 2n} {vddl} {tstim2_at - 10u} {vddl} {tstim2_at - 10u + 2n} 0
+ {tstim2_at} 0 {tstim2_at + 2n} {vddl} {tstim3_at - 10u} {vddl} {tstim3_at - 10u + 2n} 0
+ {tstim3_at} 0 {tstim3_at + 2n} {vddl})
Vfine fines 0 pwl(0 0 {tfine} 0 {tfine + 2n} {vddl})
Rclk clks clk 1k
Rrst rsts rst_n 1k
Rstim stims stim 1k
Rfine fines fine 1k
Ramp vddl ampin 1k
Cclk clk 0 10f
Crst rst_n 0 10f
Cstim stim 0 10f
Cfine fine 0 10f
Ccmp cmpo 0 10f

* logic
.model tologic adc_bridge(in_low={0.45 * vddl} in_high={0.55 * vddl} rise_delay=1n fall_delay=1n)
.model toanalog dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/benstim_cosim.vvp"]
abridge_in [clk rst_n cmpo stim fine ampin ampin ampin ampin ampin]
+ [dclk drst dcmp dstim dfine da4 da3 da2 da1 da0] tologic
actrl [dclk drst dcmp dstim dfine da4 da3 da2 da1 da0]
+ [dsnk4 dsnk3 dsnk2 dsnk1 dsnk0 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 dtrm4 dtrm3 dtrm2 dtrm1 dtrm0
+ dctr del dsh dcal drst_sw dcmpclk dcmpen ddone dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dfrac2 dfrac1 dfrac0] ctrl
abridge_out [dsnk4 dsnk3 dsnk2 dsnk1 dsnk0 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 dtrm4 dtrm3 dtrm2 dtrm1 dtrm0
+ dctr del dsh dcal drst_sw dcmpclk dcmpen ddone dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dfrac2 dfrac1 dfrac0]
+ [lsnk4 lsnk3 lsnk2 lsnk1 lsnk0 lsrc4 lsrc3 lsrc2 lsrc1 lsrc0 ltrm4 ltrm3 ltrm2 ltrm1 ltrm0
+ lctr lel lsh lcal lrst lcmpclk lcmpen cal_done trim4 trim3 trim2 trim1 trim0
+ frac2 frac1 frac0] toanalog
* logic cell output resistance
Rsnk0 lsnk0 snk0 500
Rsnk1 lsnk1 snk1 500
Rsnk2 lsnk2 snk2 500
Rsnk3 lsnk3 snk3 500
Rsnk4 lsnk4 snk4 500
Rsrc0 lsrc0 src0 500
Rsrc1 lsrc1 src1 500
Rsrc2 lsrc2 src2 500
Rsrc3 lsrc3 src3 500
Rsrc4 lsrc4 src4 500
Rtrm0 ltrm0 trm0 500
Rtrm1 ltrm1 trm1 500
Rtrm2 ltrm2 trm2 500
Rtrm3 ltrm3 trm3 500
Rtrm4 ltrm4 trm4 500
Rctr lctr ctr 500
Rel lel el 500
Rsh lsh sh 500
Rcal lcal cal 500
Rrstsw lrst rst 500
Rcmpclk lcmpclk cmpclk 500
Rcmpen lcmpen cmpen 500

