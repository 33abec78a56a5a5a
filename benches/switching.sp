switching: level shifter edges and power-up, switch on-resistances
.include ip/lshift_on.sp

* measure levels
VHALF half 0 {vdd/2}
VHALFL halfl 0 {vddl/2}

* shifter delay and idle current
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDLA vddla 0 pwl(0 0 1u {vddl})
VINA ina_src 0 pwl(0 0 3u 0 3.002u {vddl} 5u {vddl} 5.002u 0)
RINA ina_src ina 2k
XLA vddla vdda 0 ina outa outba lshift
CLA outa 0 150f
CLBA outba 0 150f

* shifter power-up with VDDL absent, 1 us ramp, VDDL late at 20 us
VDDB vddb 0 pwl(0 0 1u {vdd})
VDDLB vddlb 0 pwl(0 0 20u 0 21u {vddl})
RINB inb 0 2k
XLB vddlb vddb 0 inb outb outbb lshift
CLB outb 0 150f
CLBB outbb 0 150f

* shifter power-up with VDDL absent, 100 us ramp
VDDC vddc 0 pwl(0 0 100u {vdd})
RINC inc 0 2k
XLC 0 vddc 0 inc outc outbc lshift
CLC outc 0 150f
CLBC outbc 0 150f

* the SH and RST shifter: powers up high with VDDL absent, 1 us ramp, VDDL
* late at 20 us with IN low, so OUT then falls
RIND ind 0 2k
XLD vddlb vddb 0 ind outd outbd lshift_on
CLD outd 0 150f
CLBD outbd 0 150f

* switch supplies and controls
VDDS vdds 0 pwl(0 0 1u {vdd})
VMID vmid 0 pwl(0 0 1u {vdd/2})
VEL el_src 0 pwl(0 0 2u 0 2.005u {vdd} 22u {vdd} 22.005u 0)
VELB elb_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.005u 0 22u 0 22.005u {vdd})
VCAL cal_src 0 pwl(0 0 23u 0 23.005u {vdd} 31u {vdd} 31.005u 0)
VCALB calb_src 0 pwl(0 0 1u {vdd} 23u {vdd} 23.005u 0 31u 0 31.005u {vdd})
VRST rst_src 0 pwl(0 0 1u {vdd} 28u {vdd} 28.005u 0)
VRSTB rstb_src 0 pwl(0 0 28u 0 28.005u {vdd})
VOFF off_src 0 0
VOFFB offb_src 0 pwl(0 0 1u {vdd})
REL el_src el 2k
RELB elb_src elb 2k
RCAL cal_src cal 2k
RCALB calb_src calb 2k
RRST rst_src rst 2k
RRSTB rstb_src rstb 2k
ROFF off_src off 2k
ROFFB offb_src offb 2k

* EL with 186 uA each way over ELEC 0.6 V to VDD - 0.6 V, then CAL and RST
VELEC1 elec1 0 pwl(0 0 1u {vdd/2} 2u {vdd/2} 2.01u 0.6 3u 0.6 11u {vdd-0.6} 13u {vdd-0.6}
+ 21u 0.6 22u 0.6 22.01u {vdd/2})
IOUT1 0 out1 pwl(0 0 2u 0 2.01u 186u 12u 186u 12.01u -186u 22u -186u 22.01u 0
+ 23u 0 23.01u 186u 25u 186u 25.01u -186u 27u -186u 27.01u 0 28.2u 0 28.21u 0.5u 31u 0.5u 31.01u 0)
IREF1 0 refn1 pwl(0 0 23u 0 23.01u 186u 25u 186u 25.01u -186u 27u -186u 27.01u 0
+ 28.2u 0 28.21u 0.5u 31u 0.5u 31.01u 0)
XS1 vdds 0 out1 elec1 vmid caln1 refn1 el elb off offb cal calb rst rstb switches

* EL off, ELEC held at VMID
VOUT2 out2 0 pwl(0 0 1u {vdd/2} 2u {vdd/2} 2.01u 0.6 5u 0.6 5.01u {vdd-0.6})
VELEC2 elec2 0 pwl(0 0 1u {vdd/2})
XS2 vdds 0 out2 elec2 vmid caln2 refn2 off offb off offb off offb rst rstb switches

* SH with 20 uA each way
VOUT3 out3 0 pwl(0 0 1u {vdd/2})
IELEC3 0 elec3 pwl(0 0 2u 0 2.01u 20u 5u 20u 5.01u -20u)
XS3 vdds 0 out3 elec3 vmid caln3 refn3 off offb rst rstb off offb rst rstb switches

* EL and CAL gate charge, channel held at VDD - 0.6 V (4a) and 0.6 V (4b)
VLEV4A lev4a 0 pwl(0 0 1u {vdd-0.6})
VLEV4B lev4b 0 pwl(0 0 1u 0.6)
VEL4A el4a_src 0 pwl(0 0 3u 0 3.005u {vdd})
VELB4A elb4a_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
VCAL4A cal4a_src 0 pwl(0 0 3u 0 3.005u {vdd})
VCALB4A calb4a_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
VEL4B el4b_src 0 pwl(0 0 3u 0 3.005u {vdd})
VELB4B elb4b_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
VCAL4B cal4b_src 0 pwl(0 0 3u 0 3.005u {vdd})
VCALB4B calb4b_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
REL4A el4a_src el4a 2k
RELB4A elb4a_src elb4a 2k
RCAL4A cal4a_src cal4a 2k
RCALB4A calb4a_src calb4a 2k
REL4B el4b_src el4b 2k
RELB4B elb4b_src elb4b 2k
RCAL4B cal4b_src cal4b 2k
RCALB4B calb4b_src calb4b 2k
XS4A vdds 0 lev4a lev4a lev4a caln4a refn4a el4a elb4a off offb cal4a calb4a rst rstb switches
XS4B vdds 0 lev4b lev4b lev4b caln4b refn4b el4b elb4b off offb cal4b calb4b rst rstb switches

.option method=gear reltol=1e-4
.control
save v(half) v(halfl) v(ina) v(outa) v(outba) i(VDDA) i(VDDLA) v(outb) v(outbb) v(outc) v(outbc) v(outd)
+ i(VEL4A) i(VELB4A) i(VCAL4A) i(VCALB4A) i(VEL4B) i(VELB4B) i(VCAL4B) i(VCALB4B) v(out1) v(elec1) v(caln1) v(refn1) v(vmid) i(VELEC2) v(elec3)
tran 0.1n 110u 0 20n
let half = v(half)[0]
let halfl = v(halfl)[0]

* shifter delay into 150 fF
meas tran t_in_rise when v(ina)=$&halfl td=2u rise=1 > /dev/null
meas tran t_out_rise when v(outa)=$&half td=2u rise=1 > /dev/null
meas tran t_outb_fall when v(outba)=$&half td=2u fall=1 > /dev/null
meas tran t_in_fall when v(ina)=$&halfl td=4u fall=1 > /dev/null
meas tran t_out_fall when v(outa)=$&half td=4u fall=1 > /dev/null
meas tran t_outb_rise when v(outba)=$&half td=4u rise=1 > /dev/null
let ls_rise_ns = (t_out_rise - t_in_rise)*1e9
let ls_fall_ns = (t_out_fall - t_in_fall)*1e9
let ls_skew_ns = abs(ls_rise_ns - ls_fall_ns)
let ls_outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let ls_outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ls_skew_ns = $&ls_skew_ns"
echo "ls_outb_fall_ns = $&ls_outb_fall_ns"
echo "ls_outb_rise_ns = $&ls_outb_rise_ns"

* EL on and CAL off at one edge: last 50% crossing of the gate pair turning
* off minus the first of the pair turning on, positive for make-before-break
let ls_overlap_ns = max(ls_fall_ns, ls_outb_rise_ns) - min(ls_rise_ns, ls_outb_fall_ns)
echo "ls_overlap_ns = $&ls_overlap_ns"

* shifter idle current, IN low then high
meas tran ivdd_low avg i(VDDA) from=2.5u to=2.95u > /dev/null
meas tran ivddl_low avg i(VDDLA) from=2.5u to=2.95u > /dev/null
meas tran ivdd_high avg i(VDDA) from=4.5u to=4.95u > /dev/null
meas tran ivddl_high avg i(VDDLA) from=4.5u to=4.95u > /dev/null
let ls_iq_low_na = -(ivdd_low + ivddl_low)*1e9
let ls_iq_high_na = -(ivdd_high + ivddl_high)*1e9
let ls_iq_na = max(ls_iq_low_na, ls_iq_high_na)
echo "ls_iq_low_na = $&ls_iq_low_na"
echo "ls_iq_high_na = $&ls_iq_high_na"
echo "ls_iq_na = $&ls_iq_na"

* shifter power-up with VDDL absent
meas tran out_1us find v(outb) at=10u > /dev/null
meas tran outb_1us find v(outbb) at=10u > /dev/null
meas tran out_1us_max max v(outb) from=0 to=10u > /dev/null
meas tran out_late_max max v(outb) from=19u to=30u > /dev/null
meas tran out_idle find v(outa) at=2.9u > /dev/null
meas tran out_100us find v(outc) at=110u > /dev/null
meas tran outb_100us find v(outbc) at=110u > /dev/null
meas tran out_100us_max max v(outc) from=0 to=110u > /dev/null
let ls_off_1us_out_v = out_1us
let ls_off_1us_outb_v = outb_1us
let ls_off_1us_out_max_v = out_1us_max
let ls_off_100us_out_v = out_100us
let ls_off_100us_outb_v = outb_100us
let ls_off_100us_out_max_v = out_100us_max
let ls_vddl_off_out_v = max(out_1us_max, out_100us_max)
let ls_vddl_late_out_max_v = out_late_max
let ls_idle_out_v = out_idle
echo "ls_off_1us_out_v = $&ls_off_1us_out_v"
echo "ls_off_1us_outb_v = $&ls_off_1us_outb_v"
echo "ls_off_1us_out_max_v = $&ls_off_1us_out_max_v"
echo "ls_off_100us_out_v = $&ls_off_100us_out_v"
echo "ls_off_100us_outb_v = $&ls_off_100us_outb_v"
echo "ls_off_100us_out_max_v = $&ls_off_100us_out_max_v"
echo "ls_vddl_off_out_v = $&ls_vddl_off_out_v"
echo "ls_vddl_late_out_max_v = $&ls_vddl_late_out_max_v"
echo "ls_idle_out_v = $&ls_idle_out_v"

* the SH and RST shifter with VDDL absent, then with VDDL and IN low
meas tran on_min min v(outd) from=2u to=19u > /dev/null
meas tran on_late find v(outd) at=30u > /dev/null
let ls_on_vddl_off_out_min_v = on_min
let ls_on_vddl_late_out_v = on_late
echo "ls_on_vddl_off_out_min_v = $&ls_on_vddl_off_out_min_v"
echo "ls_on_vddl_late_out_v = $&ls_on_vddl_late_out_v"

* EL drop at 186 uA, source then sink
let el_drop = v(out1) - v(elec1)
let el_rise = v(elec1) - v(out1)
meas tran src_low find el_drop at=2.9u > /dev/null
meas tran src_mid find el_drop at=7u > /dev/null
meas tran src_high find el_drop at=11.9u > /dev/null
meas tran src_max max el_drop from=3u to=11u > /dev/null
meas tran snk_high find el_rise at=12.9u > /dev/null
meas tran snk_mid find el_rise at=17u > /dev/null
meas tran snk_low find el_rise at=21.9u > /dev/null
meas tran snk_max max el_rise from=13u to=21u > /dev/null
let el_drop_mv_src_low = src_low*1e3
let el_drop_mv_src_mid = src_mid*1e3
let el_drop_mv_src_high = src_high*1e3
let el_drop_mv_snk_low = snk_low*1e3
let el_drop_mv_snk_mid = snk_mid*1e3
let el_drop_mv_snk_high = snk_high*1e3
let el_drop_mv_worst = max(src_max, snk_max)*1e3
echo "el_drop_mv_src_low = $&el_drop_mv_src_low"
echo "el_drop_mv_src_mid = $&el_drop_mv_src_mid"
echo "el_drop_mv_src_high = $&el_drop_mv_src_high"
echo "el_drop_mv_snk_low = $&el_drop_mv_snk_low"
echo "el_drop_mv_snk_mid = $&el_drop_mv_snk_mid"
echo "el_drop_mv_snk_high = $&el_drop_mv_snk_high"
echo "el_drop_mv_worst = $&el_drop_mv_worst"

* gate charge of EL and CAL, worst channel level, as a load capacitance
meas tran q_el_a integ i(VEL4A) from=2.9u to=3.9u > /dev/null
meas tran q_el_b integ i(VEL4B) from=2.9u to=3.9u > /dev/null
meas tran q_elb_a integ i(VELB4A) from=2.9u to=3.9u > /dev/null
meas tran q_elb_b integ i(VELB4B) from=2.9u to=3.9u > /dev/null
meas tran q_cal_a integ i(VCAL4A) from=2.9u to=3.9u > /dev/null
meas tran q_cal_b integ i(VCAL4B) from=2.9u to=3.9u > /dev/null
meas tran q_calb_a integ i(VCALB4A) from=2.9u to=3.9u > /dev/null
meas tran q_calb_b integ i(VCALB4B) from=2.9u to=3.9u > /dev/null
let el_gate_ff = max(-q_el_a, -q_el_b)/(2*$&half)*1e15
let elb_gate_ff = max(q_elb_a, q_elb_b)/(2*$&half)*1e15
let cal_gate_ff = max(-q_cal_a, -q_cal_b)/(2*$&half)*1e15
let calb_gate_ff = max(q_calb_a, q_calb_b)/(2*$&half)*1e15
echo "el_gate_ff = $&el_gate_ff"
echo "elb_gate_ff = $&elb_gate_ff"
echo "cal_gate_ff = $&cal_gate_ff"
echo "calb_gate_ff = $&calb_gate_ff"

* dump path: CAL and RST at 186 uA each way
let cal_drop = v(out1) - v(caln1)
let rstc_drop = v(caln1) - v(vmid)
let rstr_drop = v(refn1) - v(vmid)
let dump_drop = v(out1) - v(vmid)
meas tran cal_src find cal_drop at=24.9u > /dev/null
meas tran cal_snk find cal_drop at=26.9u > /dev/null
meas tran rstc_src find rstc_drop at=24.9u > /dev/null
meas tran rstc_snk find rstc_drop at=26.9u > /dev/null
meas tran rstr_src find rstr_drop at=24.9u > /dev/null
meas tran rstr_snk find rstr_drop at=26.9u > /dev/null
meas tran dump_src find dump_drop at=24.9u > /dev/null
meas tran dump_snk find dump_drop at=26.9u > /dev/null
let cal_ron = max(cal_src, -cal_snk)/186e-6
let rst_ron_caln = max(rstc_src, -rstc_snk)/186e-6
let rst_ron_refn = max(rstr_src, -rstr_snk)/186e-6
let rst_ron = max(rst_ron_caln, rst_ron_refn)
let dump_out_mv = max(dump_src, -dump_snk)*1e3
echo "cal_ron = $&cal_ron"
echo "rst_ron_caln = $&rst_ron_caln"
echo "rst_ron_refn = $&rst_ron_refn"
echo "rst_ron = $&rst_ron"
echo "dump_out_mv = $&dump_out_mv"

* node capacitance, 0.5 uA into OUT with CAL on, and into REFN, RST off
meas tran caln_a find v(caln1) at=28.7u > /dev/null
meas tran caln_b find v(caln1) at=29.7u > /dev/null
meas tran refn_a find v(refn1) at=28.7u > /dev/null
meas tran refn_b find v(refn1) at=29.7u > /dev/null
let out_caln_pf = 0.5e-6*1e-6/(caln_b - caln_a)*1e12
let refn_pf = 0.5e-6*1e-6/(refn_b - refn_a)*1e12
echo "out_caln_pf = $&out_caln_pf"
echo "refn_pf = $&refn_pf"

* EL off: ELEC leakage with OUT at 0.6 V and VDD - 0.6 V
meas tran leak_low find i(VELEC2) at=4.9u > /dev/null
meas tran leak_high find i(VELEC2) at=7.9u > /dev/null
let el_leak_pa = max(abs(leak_low), abs(leak_high))*1e12
echo "el_leak_pa = $&el_leak_pa"

* SH near VMID
let sh_drop = v(elec3) - v(vmid)
meas tran sh_src find sh_drop at=4.9u > /dev/null
meas tran sh_snk find sh_drop at=7.9u > /dev/null
let sh_ron = max(sh_src, -sh_snk)/20e-6
echo "sh_ron = $&sh_ron"
.endc
.end
