balance: full-scale currents after start-up calibration, output at mid-supply
* The harness of the system bench, with ELEC held at VMID by Velec, the
* ammeter; one full-scale pulse gives the settled cathodic and anodic currents.
* With tstim2 set (make mc-balance), a second stim edge at tstim2 gives a
* second pulse, whose anodic phase the bench runs at the centre trim code
* 10000: the same sample's pre-trim imbalance, for the seed-by-seed table.
.include benches/harness.inc
.csparam tstim2_cs = {tstim2}

Velec elec 0 pwl(0 0 10u {vdd/2})

* centre code on TRM from 5 us before the second edge: TRM4 follows SRC4,
* so the trim's 16 fingers are on exactly when the logic turns the source
* on, and TRM3..TRM0 stay low; 1 Ohm against the logic's 500 Ohm holds each
* line within 0.2% of its level
Vforce force 0 pwl(0 0 {tstim2 - 5u} 0 {tstim2 - 5u + 10n} 1)
Esrc4 src4copy 0 src4 0 1
Strm4 trm4 src4copy force 0 hold
Strm3 trm3 0 force 0 hold
Strm2 trm2 0 force 0 hold
Strm1 trm1 0 force 0 hold
Strm0 trm0 0 force 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
* largest step 100 ns: the logic's and the clock's edges are breakpoints and
* the error control shortens the steps wherever a node moves (DR9)
.tran 100n {tstim2 < 0.5 ? tstim2 + 55u : 140u}

.control
save i(velec) v(el) v(vddl) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
run

meas tran vl find v(vddl) at=100u
let half = vl / 2
meas tran t_cat_on when v(el)=$&half rise=1
meas tran t_cat_off when v(el)=$&half fall=1
meas tran t_an_on when v(el)=$&half rise=2
meas tran t_an_off when v(el)=$&half fall=2

* settled current over the second half of each phase
let s0 = t_cat_on + 10u
let s1 = t_cat_off - 1u
meas tran i_cat avg i(velec) from=$&s0 to=$&s1
let s0 = t_an_on + 10u
let s1 = t_an_off - 1u
meas tran i_an avg i(velec) from=$&s0 to=$&s1

* trim code the search kept, read as the pulse starts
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

let imbalance_signed_pct = (abs(i_an) - abs(i_cat)) / abs(i_cat) * 100
let imbalance_post_pct = abs(imbalance_signed_pct)
echo "imbalance_signed_pct = $&imbalance_signed_pct"
echo "imbalance_post_pct = $&imbalance_post_pct"
echo "trim_code = $&trim_code"

* second pulse, anodic phase at the centre code: pre-trim imbalance
if $&tstim2_cs lt 0.5
  meas tran t_cat2_on when v(el)=$&half rise=3
  meas tran t_cat2_off when v(el)=$&half fall=3
  meas tran t_an2_on when v(el)=$&half rise=4
  meas tran t_an2_off when v(el)=$&half fall=4
  let s0 = t_cat2_on + 10u
  let s1 = t_cat2_off - 1u
  meas tran i_cat2 avg i(velec) from=$&s0 to=$&s1
  let s0 = t_an2_on + 10u
  let s1 = t_an2_off - 1u
  meas tran i_an2 avg i(velec) from=$&s0 to=$&s1
  let imbalance_pre_pct = (abs(i_an2) - abs(i_cat2)) / abs(i_cat2) * 100
  echo "imbalance_pre_pct = $&imbalance_pre_pct"
end
.endc
.end
