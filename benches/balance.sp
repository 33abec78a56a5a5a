balance: full-scale currents after start-up calibration, output at mid-supply
* The harness of the system bench, with ELEC held at VMID by Velec, the
* ammeter; one full-scale pulse gives the settled cathodic and anodic currents.
.include benches/harness.inc

Velec elec 0 pwl(0 0 10u {vdd/2})

.option method=gear reltol=1e-4
.tran 20n 185u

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
.endc
.end
