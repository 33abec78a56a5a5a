model_blocks: the real-number model's figures from the blocks
* One transient of the bias, both DACs, the switches and the comparator,
* the output through the closed electrode switch to Velec, the ammeter.
* Each state holds 5 us (after a full-scale switch the bias rails settle by
* about a decade a microsecond, to 0.001% in 5 us) and is read
* 50 ns before it ends, with ELEC at VMID:
*   s = 0-4    each sink bit group alone
*   s = 5      the centring cell alone
*   s = 6-10   each source bit group alone
*   s = 11-15  each trim group alone
*   s = 16     the sink at full scale
*   s = 17     the source at full scale, CTR on, trim 10000
*   s = 18     the same at trim tcode, the code that the transistors' search
*              kept (the model bench sets it)
* Then ELEC is swept for each side at full scale (the sink alone; the source
* alone, trim 10000, no CTR): from VMID out to the end where the side has the
* most headroom, across to the other in 15 us, read on the way across, and
* back to VMID; so each side reaches its knee from the working side, as an
* electrode's voltage does in a phase (swept the other way, from a crushed
* output, the sink read 3% high near 0.25 V while its mid nodes recharged). Then the shorting
* switch alone, with ELEC at VMID + 0.1 V and VMID - 0.1 V. Then both DACs
* at full scale (trim 10000, CTR) into CALN through the calibration switch,
* the comparator enabled, while the reset switches open for 1 us and then
* again for 0.5 us, with
* a bench current Itest of +20 uA, then -20 uA, into CALN; each window's
* slope is read from VMID + 0.1 V to VMID + 0.5 V (and the mirror image), so
* the DACs' own imbalance and output conductance cancel:
*   C_caln = 40 uA / (slope+ - slope-)
* Last, both DACs at full scale into ELEC at VMID again while the trim steps
* by one code, 4 us a step: up and down across each carry, from bit 0
* (16-17-16) to bit 4 (16-15-16), the other codes reached in a settling
* step. Each step prints the charge into ELEC in its first and second
* microsecond and over its last one, the settled current:
*   step: from to q_first q_second q_settled
.include ip/ndac.sp
.include ip/pdac.sp
.param tcode=16

* supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 10u {vdd/2})
Vddl vddl 0 pwl(0 0 5u {vddl})

* reference current: bench pmos mirror with real compliance
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit
Xbias vdd vss iref vbn vcn vbp vcp bias_dist
Xsnk vdd vss vbn vcn n0 n1 n2 n3 n4 c out ndac
Xsrc vdd vss vbp vcp p0 p1 p2 p3 p4 q0 q1 q2 q3 q4 out pdac
Xsw vdd vss out elec vmid caln refn el elb sh shb cal calb rst rstb switches
Xcmp vdd vss vbp caln refn vss cmpen cmpo comparator

* trim lines through the IP's own level shifters, from 1.2 V edges of 1 ns
* through 500 Ohm as the logic drives them: the shifters' rising and falling
* delays differ, and a step across a carry moves about 25% less charge than
* from lines that all cross together (doc/failures.md)
Xlstrm0 vddl vdd vss q0l q0 q0b lshift
Xlstrm1 vddl vdd vss q1l q1 q1b lshift
Xlstrm2 vddl vdd vss q2l q2 q2b lshift
Xlstrm3 vddl vdd vss q3l q3 q3b lshift
Xlstrm4 vddl vdd vss q4l q4 q4b lshift

* timeline: states from t0, ts each; sweeps from tsw, 15 us across and 3 us
* out and back; shorting switch from tsh; CALN windows from tcal; trim
* steps from tstep. Every control moves in a 20 ns linear edge (tr) at the
* start of a segment, the trim lines in 1 ns (trq).
.param t0=12u ts=5u tsw={t0 + 19 * ts + 2u} tout=3u tacross=15u tr=20n trq=1n
.param tside={2 * tout + tacross + 3u}
.param tsh={tsw + 2 * tside} tcal={tsh + 2u}
.param tstep={tcal + 7.5u} tk=4u
* segments g: 0-18 the states, 19 idle, 20 sink sweep, 21 source sweep,
* 22 shorting switch, 23 CALN windows, 24-37 trim steps; each DAC line goes
* from its level in segment g - 1 to its level in g over the first tr of g
.func seg(t) {t < t0 ? -1 : (t < t0 + 19 * ts ? floor((t - t0) / ts) : (t < tsw ? 19 : (t < tsw + tside ? 20 : (t < tsh ? 21 : (t < tcal ? 22 : (t < tstep ? 23 : 24 + floor((t - tstep) / tk)))))))}
.func segstart(g) {g < 18.5 ? t0 + g * ts : (g < 19.5 ? t0 + 19 * ts : (g < 20.5 ? tsw : (g < 21.5 ? tsw + tside : (g < 22.5 ? tsh : (g < 23.5 ? tcal : tstep + (g - 24) * tk)))))}
.func edge(t) {min(1, max(0, (t - segstart(seg(t))) / tr))}
.func bit(code, k) {floor(code / pwr(2, k)) - 2 * floor(code / pwr(2, k + 1))}
* trim steps: two settling steps at 16, then 17 18 17 16 15 16 (bits 0, 1, 4),
* 19 20 19 (bit 2) and 23 24 23 (bit 3)
.func stepcode(h) {h < 1.5 ? 16 : (h < 2.5 ? 17 : (h < 3.5 ? 18 : (h < 4.5 ? 17 : (h < 5.5 ? 16 : (h < 6.5 ? 15 : (h < 7.5 ? 16 : (h < 8.5 ? 19 : (h < 9.5 ? 20 : (h < 10.5 ? 19 : (h < 11.5 ? 23 : (h < 12.5 ? 24 : 23)))))))))))}
.func ncode(g) {g > -0.5 && g < 4.5 ? pwr(2, g) : (abs(g - 16) < 0.5 || abs(g - 20) < 0.5 || g > 22.5 ? 31 : 0)}
.func ccode(g) {abs(g - 5) < 0.5 || abs(g - 17) < 0.5 || abs(g - 18) < 0.5 || g > 22.5 ? 1 : 0}
.func pcode(g) {g > 5.5 && g < 10.5 ? pwr(2, g - 6) : (abs(g - 17) < 0.5 || abs(g - 18) < 0.5 || abs(g - 21) < 0.5 || g > 22.5 ? 31 : 0)}
* ngspice finds no user function inside a ternary's branch, so stepcode is
* added outside one
.func qcode(g) {(g > 10.5 && g < 15.5 ? pwr(2, g - 11) : (abs(g - 17) < 0.5 || abs(g - 21) < 0.5 || abs(g - 23) < 0.5 ? 16 : (abs(g - 18) < 0.5 ? tcode : 0))) + (g > 23.5 ? 1 : 0) * stepcode(g - 24)}
.func nline(t, k) {bit(ncode(seg(t) - 1), k) + (bit(ncode(seg(t)), k) - bit(ncode(seg(t) - 1), k)) * edge(t)}
.func cline(t) {ccode(seg(t) - 1) + (ccode(seg(t)) - ccode(seg(t) - 1)) * edge(t)}
.func pline(t, k) {bit(pcode(seg(t) - 1), k) + (bit(pcode(seg(t)), k) - bit(pcode(seg(t) - 1), k)) * edge(t)}
.func edgeq(t) {min(1, max(0, (t - segstart(seg(t))) / trq))}
.func qline(t, k) {bit(qcode(seg(t) - 1), k) + (bit(qcode(seg(t)), k) - bit(qcode(seg(t) - 1), k)) * edgeq(t)}
* breakpoints at the start and end of every DAC edge: the lines are functions
* of time, which ngspice steps over blindly; from a step across an edge some
* mismatch samples stopped with the time step too small
Vbrk brk 0 pwl(0 0 {t0} 0 {t0 + tr} 1 {t0 + 1 * ts} 1 {t0 + 1 * ts + tr} 0 {t0 + 2 * ts} 0
+ {t0 + 2 * ts + tr} 1 {t0 + 3 * ts} 1 {t0 + 3 * ts + tr} 0 {t0 + 4 * ts} 0 {t0 + 4 * ts + tr} 1
+ {t0 + 5 * ts} 1 {t0 + 5 * ts + tr} 0 {t0 + 6 * ts} 0 {t0 + 6 * ts + tr} 1 {t0 + 7 * ts} 1
+ {t0 + 7 * ts + tr} 0 {t0 + 8 * ts} 0 {t0 + 8 * ts + tr} 1 {t0 + 9 * ts} 1 {t0 + 9 * ts + tr} 0
+ {t0 + 10 * ts} 0 {t0 + 10 * ts + tr} 1 {t0 + 11 * ts} 1 {t0 + 11 * ts + tr} 0 {t0 + 12 * ts} 0
+ {t0 + 12 * ts + tr} 1 {t0 + 13 * ts} 1 {t0 + 13 * ts + tr} 0 {t0 + 14 * ts} 0
+ {t0 + 14 * ts + tr} 1 {t0 + 15 * ts} 1 {t0 + 15 * ts + tr} 0 {t0 + 16 * ts} 0
+ {t0 + 16 * ts + tr} 1 {t0 + 17 * ts} 1 {t0 + 17 * ts + tr} 0 {t0 + 18 * ts} 0
+ {t0 + 18 * ts + tr} 1 {t0 + 19 * ts} 1 {t0 + 19 * ts + tr} 0 {tsw} 0 {tsw + tr} 1 {tsw + tside} 1
+ {tsw + tside + tr} 0 {tsh} 0 {tsh + tr} 1 {tcal} 1 {tcal + tr} 0
+ {tstep} 0 {tstep + tr} 1 {tstep + 1 * tk} 1 {tstep + 1 * tk + tr} 0 {tstep + 2 * tk} 0
+ {tstep + 2 * tk + tr} 1 {tstep + 3 * tk} 1 {tstep + 3 * tk + tr} 0 {tstep + 4 * tk} 0
+ {tstep + 4 * tk + tr} 1 {tstep + 5 * tk} 1 {tstep + 5 * tk + tr} 0 {tstep + 6 * tk} 0
+ {tstep + 6 * tk + tr} 1 {tstep + 7 * tk} 1 {tstep + 7 * tk + tr} 0 {tstep + 8 * tk} 0
+ {tstep + 8 * tk + tr} 1 {tstep + 9 * tk} 1 {tstep + 9 * tk + tr} 0 {tstep + 10 * tk} 0
+ {tstep + 10 * tk + tr} 1 {tstep + 11 * tk} 1 {tstep + 11 * tk + tr} 0 {tstep + 12 * tk} 0
+ {tstep + 12 * tk + tr} 1 {tstep + 13 * tk} 1 {tstep + 13 * tk + tr} 0)
Rbrk brk 0 1Meg
* DAC controls at 3.3 V levels through 1 kOhm, the trim at 1.2 V
Bn0 n0s 0 v = v(vdd) * nline(time, 0)
Bn1 n1s 0 v = v(vdd) * nline(time, 1)
Bn2 n2s 0 v = v(vdd) * nline(time, 2)
Bn3 n3s 0 v = v(vdd) * nline(time, 3)
Bn4 n4s 0 v = v(vdd) * nline(time, 4)
Bc cs 0 v = v(vdd) * cline(time)
Bp0 p0s 0 v = v(vdd) * pline(time, 0)
Bp1 p1s 0 v = v(vdd) * pline(time, 1)
Bp2 p2s 0 v = v(vdd) * pline(time, 2)
Bp3 p3s 0 v = v(vdd) * pline(time, 3)
Bp4 p4s 0 v = v(vdd) * pline(time, 4)
Bq0 q0s 0 v = v(vddl) * qline(time, 0)
Bq1 q1s 0 v = v(vddl) * qline(time, 1)
Bq2 q2s 0 v = v(vddl) * qline(time, 2)
Bq3 q3s 0 v = v(vddl) * qline(time, 3)
Bq4 q4s 0 v = v(vddl) * qline(time, 4)
* switch controls: EL on until tsh and from tstep, SH on from tsh to tcal,
* CAL and the comparator's enable on from tcal to tstep, RST on but for the
* two CALN windows (tcal + 4 us for 1 us, and tcal + 7 us for 0.5 us)
Vel els 0 pwl(0 0 10u {vdd} {tsh} {vdd} {tsh + tr} 0 {tstep} 0 {tstep + tr} {vdd})
Vsh shs 0 pwl(0 0 {tsh} 0 {tsh + tr} {vdd} {tcal} {vdd} {tcal + tr} 0)
Vcal cals 0 pwl(0 0 {tcal} 0 {tcal + tr} {vdd} {tstep} {vdd} {tstep + tr} 0)
Ven cmpens 0 pwl(0 0 {tcal} 0 {tcal + tr} {vdd} {tstep} {vdd} {tstep + tr} 0)
Vrst rsts 0 pwl(0 0 10u {vdd} {tcal + 4u} {vdd} {tcal + 4u + tr} 0 {tcal + 5u} 0 {tcal + 5u + tr} {vdd}
+ {tcal + 7u} {vdd} {tcal + 7u + tr} 0 {tstep} 0 {tstep + tr} {vdd})
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Rn4 n4s n4 1k
Rc cs c 1k
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k
Rp4 p4s p4 1k
Rq0 q0s q0l 500
Rq1 q1s q1l 500
Rq2 q2s q2l 500
Rq3 q3s q3l 500
Rq4 q4s q4l 500
Rel els el 1k
Relb elbs elb 1k
Eelb elbs 0 vdd els 1
Rsh shs sh 1k
Rshb shbs shb 1k
Eshb shbs 0 vdd shs 1
Rcal cals cal 1k
Rcalb calbs calb 1k
Ecalb calbs 0 vdd cals 1
Rrst rsts rst 1k
Rrstb rstbs rstb 1k
Erstb rstbs 0 vdd rsts 1
Ren cmpens cmpen 1k
Itest 0 caln pwl(0 0 {tcal + 3u} 0 {tcal + 3.02u} 20u {tcal + 6u} 20u {tcal + 6.02u} -20u
+ {tstep} -20u {tstep + tr} 0)

* electrode: VMID through the states; each sweep out to the side's easy end,
* across, and back; VMID +- 0.1 V for the shorting switch; VMID through the windows
Velec elec 0 pwl(0 0 10u {vdd/2} {tsw} {vdd/2}
+ {tsw + tout} {vdd - 0.05} {tsw + tout + 1u} {vdd - 0.05} {tsw + tout + 1u + tacross} 0.05
+ {tsw + 2 * tout + 2u + tacross} {vdd/2} {tsw + tside} {vdd/2}
+ {tsw + tside + tout} 0.05 {tsw + tside + tout + 1u} 0.05
+ {tsw + tside + tout + 1u + tacross} {vdd - 0.05} {tsw + tside + 2 * tout + 2u + tacross} {vdd/2}
+ {tsh} {vdd/2} {tsh + 0.02u} {vdd/2 + 0.1} {tsh + 1u} {vdd/2 + 0.1} {tsh + 1.02u} {vdd/2 - 0.1}
+ {tcal} {vdd/2 - 0.1} {tcal + 0.02u} {vdd/2})

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9);
* a 100 ns step limit, the control edges being PWL corners: every block
* figure within 0.2% of the 50 ns run's at the three corners, and the
* model's codes, fractions and imbalances within 0.001 pp (doc/failures.md);
* with the trim lines driven directly, the trim steps' charges lay within
* 36 fC of a 20 ns run's at tt
.option method=gear reltol=1e-4 klu
.tran 100n {tstep + 14 * tk}

.control
save i(velec) v(elec) v(vdd) v(vmid) v(caln) v(q0) v(q1) v(q2) v(q3) v(q4)
run
* times as the deck sets them
let t0 = 12u
let ts = 5u
let tsw = t0 + 19 * ts + 2u
let tout = 3u
let tacross = 15u
let tside = 2 * tout + tacross + 3u
let tsh = tsw + 2 * tside
let tcal = tsh + 2u

* states: "state: s i", i = i(velec), positive out of the IP into ELEC
let s = 0
while s lt 19
  let tm = t0 + ts * (s + 1) - 50n
  unlet mi
  meas tran mi find i(velec) at=$&tm
  let tm = tm - 1u
  unlet mj
  meas tran mj find i(velec) at=$&tm
  echo "state: $&s $&mi $&mj"
  let s = s + 1
end

* sweeps: "sweep: v i_sink i_source" every 10 mV of ELEC across
meas tran vdd_v find v(vdd) at=11u
let vv = 0.05
while vv le vdd_v - 0.05 + 1e-6
  let tm = tsw + tout + 1u + (vdd_v - 0.05 - vv) / (vdd_v - 0.1) * tacross
  unlet mi
  meas tran mi find i(velec) at=$&tm
  let tm = tsw + tside + tout + 1u + (vv - 0.05) / (vdd_v - 0.1) * tacross
  unlet mj
  meas tran mj find i(velec) at=$&tm
  echo "sweep: $&vv $&mi $&mj"
  let vv = vv + 0.01
end

* shorting switch: current out of ELEC at VMID + 0.1 V and VMID - 0.1 V
let tm = tsh + 0.95u
meas tran ish_hi find i(velec) at=$&tm
let tm = tsh + 1.95u
meas tran ish_lo find i(velec) at=$&tm
let r_sh = 0.2 / (ish_lo - ish_hi)
echo "r_sh = $&r_sh"

* calibration node
meas tran vm find v(vmid) at=$&tcal
let a = vm + 0.1
let b = vm + 0.5
let tw = tcal + 4u
meas tran tu1 when v(caln)=$&a rise=1 td=$&tw
meas tran tu2 when v(caln)=$&b rise=1 td=$&tw
let a = vm - 0.1
let b = vm - 0.5
let tw = tcal + 7u
meas tran td1 when v(caln)=$&a fall=1 td=$&tw
meas tran td2 when v(caln)=$&b fall=1 td=$&tw
let slope_up = 0.4 / (tu2 - tu1)
let slope_down = -0.4 / (td2 - td1)
let c_caln = 40u / (slope_up - slope_down)
echo "slope_up = $&slope_up"
echo "slope_down = $&slope_down"
echo "c_caln = $&c_caln"

* trim steps: "step: from to q_first q_second q_settled", the codes read
* from the trim lines half a microsecond either side of the step
let tstep = tcal + 7.5u
let tk = 4u
let half = vdd_v / 2
let h = 1
while h lt 14
  let te = tstep + h * tk
  let before = 0
  let after = 0
  let k = 0
  while k lt 5
    let tb = te - 0.5u
    unlet lb
    meas tran lb find v(q$&k) at=$&tb
    if lb gt half
      let before = before + 2 ^ k
    end
    let tb = te + 0.5u
    unlet la
    meas tran la find v(q$&k) at=$&tb
    if la gt half
      let after = after + 2 ^ k
    end
    let k = k + 1
  end
  let ta = te + 1u
  let tb = te + 2u
  unlet qa
  meas tran qa integ i(velec) from=$&te to=$&ta
  unlet qb
  meas tran qb integ i(velec) from=$&ta to=$&tb
  let ta = te + tk - 1.05u
  let tb = te + tk - 0.05u
  unlet qs
  meas tran qs integ i(velec) from=$&ta to=$&tb
  echo "step: $&before $&after $&qa $&qb $&qs"
  let h = h + 1
end
.endc
.end
