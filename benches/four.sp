four: benstim4 calibrated in lockstep, then all four stims at one edge
* The whole four-channel top (ip/benstim4.sp) with the four-channel logic in
* d_cosim. Every channel's stim rises at one edge: the pulses run one after
* another, the last waiting for three spans. Iq is read between pulses, once
* channel 3's shorting phase has ended.
.include benches/supplies.inc
* the stim 8 us after cal_done: the rails' idle values are read as it rises
.param stim_delay=8.2
.include ip/benstim4.sp
.param tstop={tstim1 + (3 * span_cycles + pulse_cycles + 12) * 1u}
.csparam tstop_cs = {tstop}
.csparam tstim_cs = {tstim1}
.csparam short_cs = {short_cycles}

* circuit, its supply and reference currents through ammeters
Vipin vdd vdd_ip 0
Viref iref iref_ip 0
Xdut vdd_ip vddl vss iref_ip vmid c0_elec c1_elec c2_elec c3_elec c0_snk0 c0_snk1 c0_snk2
+ c0_snk3 c0_snk4 c0_src0 c0_src1 c0_src2 c0_src3 c0_src4 c0_trm0 c0_trm1 c0_trm2 c0_trm3
+ c0_trm4 c0_ctr c0_el c0_sh c0_cal c0_rst c0_cmpclk c0_cmpen c0_cmpo c1_snk0 c1_snk1 c1_snk2
+ c1_snk3 c1_snk4 c1_src0 c1_src1 c1_src2 c1_src3 c1_src4 c1_trm0 c1_trm1 c1_trm2 c1_trm3
+ c1_trm4 c1_ctr c1_el c1_sh c1_cal c1_rst c1_cmpclk c1_cmpen c1_cmpo c2_snk0 c2_snk1 c2_snk2
+ c2_snk3 c2_snk4 c2_src0 c2_src1 c2_src2 c2_src3 c2_src4 c2_trm0 c2_trm1 c2_trm2 c2_trm3
+ c2_trm4 c2_ctr c2_el c2_sh c2_cal c2_rst c2_cmpclk c2_cmpen c2_cmpo c3_snk0 c3_snk1 c3_snk2
+ c3_snk3 c3_snk4 c3_src0 c3_src1 c3_src2 c3_src3 c3_src4 c3_trm0 c3_trm1 c3_trm2 c3_trm3
+ c3_trm4 c3_ctr c3_el c3_sh c3_cal c3_rst c3_cmpclk c3_cmpen c3_cmpo benstim4

* electrodes: Randles models, Vsense0 to Vsense3 the ammeters
Vsense0 c0_elec c0_e0 0
Rs0 c0_e0 c0_e1 1k
Cdl0 c0_e1 vmid 10n
Rct0 c0_e1 vmid 10Meg
Vsense1 c1_elec c1_e0 0
Rs1 c1_e0 c1_e1 1k
Cdl1 c1_e1 vmid 10n
Rct1 c1_e1 vmid 10Meg
Vsense2 c2_elec c2_e0 0
Rs2 c2_e0 c2_e1 1k
Cdl2 c2_e1 vmid 10n
Rct2 c2_e1 vmid 10Meg
Vsense3 c3_elec c3_e0 0
Rs3 c3_e0 c3_e1 1k
Cdl3 c3_e1 vmid 10n
Rct3 c3_e1 vmid 10Meg

* stims and amplitude 31, through 1 kOhm
Rstim0 stims c0_stim 1k
Rstim1 stims c1_stim 1k
Rstim2 stims c2_stim 1k
Rstim3 stims c3_stim 1k
Ramp0 vddl c0_ampin 1k
Ramp1 vddl c1_ampin 1k
Ramp2 vddl c2_ampin 1k
Ramp3 vddl c3_ampin 1k
Cstim0 c0_stim 0 10f
Cstim1 c1_stim 0 10f
Cstim2 c2_stim 0 10f
Cstim3 c3_stim 0 10f
Ccmp0 c0_cmpo 0 10f
Ccmp1 c1_cmpo 0 10f
Ccmp2 c2_cmpo 0 10f
Ccmp3 c3_cmpo 0 10f

* logic
.include benches/cosim4.inc

* KLU solver and a 200 ns step limit, as the system bench (DR9)
.option method=gear reltol=1e-4 klu
.tran 100n {tstop} 0 200n

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vipin) i(viref) v(rst_n) v(cal_done) v(vdd)
+ v(vddl) v(c0_stim) v(c0_cmpclk) v(c0_rst) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp)
+ v(c0_el) v(c1_el) v(c2_el) v(c3_el) v(c0_snk4) v(c1_snk4) v(c2_snk4) v(c3_snk4)
+ v(c0_trim0) v(c0_trim1) v(c0_trim2) v(c0_trim3) v(c0_trim4) v(c0_frac0) v(c0_frac1) v(c0_frac2)
+ v(c1_trim0) v(c1_trim1) v(c1_trim2) v(c1_trim3) v(c1_trim4) v(c1_frac0) v(c1_frac1) v(c1_frac2)
+ v(c2_trim0) v(c2_trim1) v(c2_trim2) v(c2_trim3) v(c2_trim4) v(c2_frac0) v(c2_frac1) v(c2_frac2)
+ v(c3_trim0) v(c3_trim1) v(c3_trim2) v(c3_trim3) v(c3_trim4) v(c3_frac0) v(c3_frac1) v(c3_frac2)
run

set channels = ( 0 1 2 3 )
set rails_at = "xdut."
source benches/channels.ctl

* quiescent current between pulses, reference included: from 2 us after
* channel 3's shorting phase, every channel idle
meas tran t_last when v(c3_el)=$&half fall=2
let q0 = t_last + (short_cs + 2) * 1u
let q1 = tstop_cs - 0.5u
meas tran i_pin avg i(vipin) from=$&q0 to=$&q1
meas tran i_ref avg i(viref) from=$&q0 to=$&q1
let iq_ua = (i_pin + i_ref) * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
