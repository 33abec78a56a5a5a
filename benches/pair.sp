pair: two star-fed channels on one bias, calibrated in lockstep, then two stims at one edge
* Channels 0 and 1 are one side of benstim4 (ip/channel_pair.sp), fed from
* the star as there; the four-channel logic runs in d_cosim. Channels 2 and
* 3 have no circuit: their comparator inputs are bench levels (2 always the
* weaker source, 3 always the stronger) and their controls go nowhere.
* Both stims rise at one edge: channel 0's pulse runs, channel 1's waits.
.include benches/supplies.inc
* the stim 8 us after cal_done: the rails' idle values are read as it rises
.param stim_delay=8.2
.include ip/channel_pair.sp
.param tstop={tstim1 + (span_cycles + pulse_cycles - short_cycles + 6.8) * 1u}
.csparam tstop_cs = {tstop}
.csparam tstim_cs = {tstim1}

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

* electrodes: Randles models, Vsense0 and Vsense1 the ammeters
Vsense0 c0_elec c0_e0 0
Rs0 c0_e0 c0_e1 1k
Cdl0 c0_e1 vmid 10n
Rct0 c0_e1 vmid 10Meg
Vsense1 c1_elec c1_e0 0
Rs1 c1_e0 c1_e1 1k
Cdl1 c1_e1 vmid 10n
Rct1 c1_e1 vmid 10Meg

* stims and amplitude 31, through 1 kOhm
Rstim0 stims c0_stim 1k
Rstim1 stims c1_stim 1k
Rstim2 c2_stim 0 1k
Rstim3 c3_stim 0 1k
Ramp0 vddl c0_ampin 1k
Ramp1 vddl c1_ampin 1k
Ramp2 vddl c2_ampin 1k
Ramp3 vddl c3_ampin 1k
Cstim0 c0_stim 0 10f
Cstim1 c1_stim 0 10f
Ccmp0 c0_cmpo 0 10f
Ccmp1 c1_cmpo 0 10f

* comparator levels of the channels without circuit
Rcmp2 c2_cmpo 0 1k
Rcmp3 vddl c3_cmpo 1k

* channel 0's DACs held off through the search when hold0 = 1 (make
* pair-mc), so that channel 1 searches alone: 1 Ohm against the logic's 500
* Ohm pulls each DAC control within 0.3% of VSS until 2 us before the stim
.param hold0=0
Vhold hold 0 pwl(0 {hold0} {tstim1 - 2u} {hold0} {tstim1 - 2u + 10n} 0)
Sholdsnk0 c0_snk0 0 hold 0 holdsw
Sholdsnk1 c0_snk1 0 hold 0 holdsw
Sholdsnk2 c0_snk2 0 hold 0 holdsw
Sholdsnk3 c0_snk3 0 hold 0 holdsw
Sholdsnk4 c0_snk4 0 hold 0 holdsw
Sholdsrc0 c0_src0 0 hold 0 holdsw
Sholdsrc1 c0_src1 0 hold 0 holdsw
Sholdsrc2 c0_src2 0 hold 0 holdsw
Sholdsrc3 c0_src3 0 hold 0 holdsw
Sholdsrc4 c0_src4 0 hold 0 holdsw
Sholdtrm0 c0_trm0 0 hold 0 holdsw
Sholdtrm1 c0_trm1 0 hold 0 holdsw
Sholdtrm2 c0_trm2 0 hold 0 holdsw
Sholdtrm3 c0_trm3 0 hold 0 holdsw
Sholdtrm4 c0_trm4 0 hold 0 holdsw
Sholdctr c0_ctr 0 hold 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12

* logic
.include benches/cosim4.inc

* KLU solver and a 200 ns step limit, as the system bench (DR9)
.option method=gear reltol=1e-4 klu
.tran 100n {tstop} 0 200n

.control
save i(vsense0) i(vsense1) v(rst_n) v(cal_done) v(vdd) v(vddl) v(c0_stim)
+ v(c0_el) v(c1_el) v(c0_snk4) v(c1_snk4) v(c0_cmpclk) v(c0_rst)
+ v(vbn) v(vcn) v(vbp) v(vcp)
+ v(c0_trim0) v(c0_trim1) v(c0_trim2) v(c0_trim3) v(c0_trim4) v(c0_frac0) v(c0_frac1) v(c0_frac2)
+ v(c1_trim0) v(c1_trim1) v(c1_trim2) v(c1_trim3) v(c1_trim4) v(c1_frac0) v(c1_frac1) v(c1_frac2)
+ v(xleft.xnear.caln) v(xleft.xfar.caln)
run

set channels = ( 0 1 )
set rails_at = ""
source benches/channels.ctl

* rails and both calibration nodes, for inspection (run folder)
wrdata pair_rails.txt v(vbn) v(vcn) v(vbp) v(vcp) v(xleft.xfar.caln) v(xleft.xnear.caln)
.endc
.end
