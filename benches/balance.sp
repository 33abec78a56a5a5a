balance: full-scale currents after start-up calibration, output at mid-supply
* The harness of the system bench, with ELEC held at VMID by Velec, the
* ammeter. The first pulse runs with fine clear, the anodic phase at the
* rounded code throughout: its settled currents give the static imbalance.
* fine rises before the second pulse, whose anodic phase carries the
* fraction in time: its phase-average currents give the charge imbalance.
* With pulses = 3 (make mc-balance) a third pulse runs its anodic phase at
* the centre code 10000: the same sample's pre-trim imbalance.
.include benches/harness.inc
.param pulses=2
.param tfine={tstim2 - 10u}
.param tlast={pulses >= 3 ? tstim3 : tstim2}
.param tstop={tlast + (pulse_cycles - short_cycles + 6.8) * 1u}
.csparam pulses_cs = {pulses}

Velec elec 0 pwl(0 0 10u {vdd/2})

* centre code on TRM from 5 us before the third edge: TRM4 follows SRC4,
* so the trim's 16 fingers are on exactly when the logic turns the source
* on, and TRM3..TRM0 stay low; 1 Ohm against the logic's 500 Ohm holds each
* line within 0.2% of its level
Vforce force 0 pwl(0 0 {tstim3_at - 5u} 0 {tstim3_at - 5u + 10n} 1)
Esrc4 src4copy 0 src4 0 1
Strm4 trm4 src4copy force 0 hold
Strm3 trm3 0 force 0 hold
Strm2 trm2 0 force 0 hold
Strm1 trm1 0 force 0 hold
Strm0 trm0 0 force 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
* largest step 200 ns: the logic's and the clock's edges are breakpoints and
* the error control shortens the steps wherever a node moves (DR9);
* 9.4 CPU minutes a run against about 10.7 with 100 ns, the static
* imbalance the same, the charge imbalance within 0.003 pp (doc/failures.md)
.tran 100n {tstop} 0 200n

.control
save i(velec) v(el) v(vddl) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(frac0) v(frac1) v(frac2)
run

meas tran vl find v(vddl) at=100u
let half = vl / 2
meas tran t_cat_on when v(el)=$&half rise=1
meas tran t_cat_off when v(el)=$&half fall=1
meas tran t_an_on when v(el)=$&half rise=2
meas tran t_an_off when v(el)=$&half fall=2

* first pulse: settled current over the second half of each phase
let s0 = t_cat_on + 10u
let s1 = t_cat_off - 1u
meas tran i_cat avg i(velec) from=$&s0 to=$&s1
let s0 = t_an_on + 10u
let s1 = t_an_off - 1u
meas tran i_an avg i(velec) from=$&s0 to=$&s1

* trim code and fraction the search kept, read as the pulse starts
let trim_code = 0
let k = 0
while k lt 5
  unlet bit
  meas tran bit find v(trim$&k) at=$&t_cat_on
  if bit gt half
    let trim_code = trim_code + 2 ^ k
  end
  let k = k + 1
end
let trim_frac = 0
let k = 0
while k lt 3
  unlet bit
  meas tran bit find v(frac$&k) at=$&t_cat_on
  if bit gt half
    let trim_frac = trim_frac + 2 ^ k
  end
  let k = k + 1
end

let imbalance_signed_pct = (abs(i_an) - abs(i_cat)) / abs(i_cat) * 100
let imbalance_post_pct = abs(imbalance_signed_pct)
echo "imbalance_signed_pct = $&imbalance_signed_pct"
echo "imbalance_post_pct = $&imbalance_post_pct"
echo "trim_code = $&trim_code"
echo "trim_frac = $&trim_frac"

* second pulse, fine set: each phase's charge from the edge that closes EL
* to 0.8 us after the edge that opens it, as in the system bench
meas tran t_cat2_on when v(el)=$&half rise=3
meas tran t_cat2_off when v(el)=$&half fall=3
meas tran t_an2_on when v(el)=$&half rise=4
meas tran t_an2_off when v(el)=$&half fall=4
let c0 = t_cat2_on - 0.2u
let c1 = t_cat2_off + 0.8u
let a0 = t_an2_on - 0.2u
let a1 = t_an2_off + 0.8u
meas tran q_cat2 integ i(velec) from=$&c0 to=$&c1
meas tran q_an2 integ i(velec) from=$&a0 to=$&a1
let fine_signed_pct = (abs(q_an2) - abs(q_cat2)) / abs(q_cat2) * 100
let fine_pct = abs(fine_signed_pct)
echo "fine_signed_pct = $&fine_signed_pct"
echo "fine_pct = $&fine_pct"

* third pulse, anodic phase at the centre code: pre-trim imbalance
if $&pulses_cs ge 3
  meas tran t_cat3_on when v(el)=$&half rise=5
  meas tran t_cat3_off when v(el)=$&half fall=5
  meas tran t_an3_on when v(el)=$&half rise=6
  meas tran t_an3_off when v(el)=$&half fall=6
  let s0 = t_cat3_on + 10u
  let s1 = t_cat3_off - 1u
  meas tran i_cat3 avg i(velec) from=$&s0 to=$&s1
  let s0 = t_an3_on + 10u
  let s1 = t_an3_off - 1u
  meas tran i_an3 avg i(velec) from=$&s0 to=$&s1
  let imbalance_pre_pct = (abs(i_an3) - abs(i_cat3)) / abs(i_cat3) * 100
  echo "imbalance_pre_pct = $&imbalance_pre_pct"
end
.endc
.end
