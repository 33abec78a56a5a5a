* the crosstalk deck's two runs and their figures, included at its end
* The deck defines the parameter kick, the vectors tdump_cs, kick_cat_cs,
* kick_an_cs and kick_cycles_cs, and the nodes saved below.
.control
save i(vsense0) v(c0_el) v(vddl) v(xleft.vbnf) v(xleft.vcnf) v(xleft.vbpf) v(xleft.vcpf)

* idle run, then the kicked one
foreach kick 0 1
  set case = kick
  if $kick eq 0
    set case = idle
  end
  alterparam kick = $kick
  reset
  run
  if $kick eq 0
    set idle_plot = $curplot
  end

  * phase charges from channel 0's electrode switch control
  meas tran vl find v(vddl) at=20u
  let half = vl / 2
  meas tran t_cat_on when v(c0_el)=$&half rise=1
  meas tran t_cat_off when v(c0_el)=$&half fall=1
  meas tran t_an_on when v(c0_el)=$&half rise=2
  meas tran t_an_off when v(c0_el)=$&half fall=2
  let c0 = t_cat_on - 0.2u
  let c1 = t_cat_off + 0.8u
  let a0 = t_an_on - 0.2u
  let a1 = t_an_off + 0.8u
  meas tran q_cat integ i(vsense0) from=$&c0 to=$&c1
  meas tran q_an integ i(vsense0) from=$&a0 to=$&a1
  let charge_error_pct = abs(q_an + q_cat) / abs(q_cat) * 100
  let q_cat_nc = q_cat * 1e9
  let q_an_nc = q_an * 1e9
  echo "q_cat_{$case}_nc = $&q_cat_nc"
  echo "q_an_{$case}_nc = $&q_an_nc"
  echo "charge_error_{$case}_pct = $&charge_error_pct"

  * charge from each kick's on edge to its off edge: the on edge alone
  let kick_cat_on = tdump_cs + kick_cat_cs * 1u
  let kick_an_on = tdump_cs + kick_an_cs * 1u
  let kick_cat_off = kick_cat_on + kick_cycles_cs * 1u
  let kick_an_off = kick_an_on + kick_cycles_cs * 1u
  meas tran q_cat_on integ i(vsense0) from=$&kick_cat_on to=$&kick_cat_off
  meas tran q_an_on integ i(vsense0) from=$&kick_an_on to=$&kick_an_off

  * rails at channel 0's end
  * The largest excursion from the level in the microsecond before each
  * kick, up to 0.3 us before the edge that ends channel 0's phase; every
  * vector is cleared first, since a failed measure keeps its old value.
  let last_cat = tdump_cs + 22u - 0.3u
  let last_an = tdump_cs + 49u - 0.3u
  foreach phase cat an
    let w0 = kick_{$phase}_on
    let w1 = last_{$phase}
    let p0 = w0 - 1.1u
    let p1 = w0 - 0.1u
    foreach rail vbn vcn vbp vcp
      unlet level top bottom excursion_mv
      meas tran level avg v(xleft.{$rail}f) from=$&p0 to=$&p1
      meas tran top max v(xleft.{$rail}f) from=$&w0 to=$&w1
      meas tran bottom min v(xleft.{$rail}f) from=$&w0 to=$&w1
      let excursion_mv = (top - level) * 1e3
      if level - bottom gt top - level
        let excursion_mv = (bottom - level) * 1e3
      end
      echo "rail_{$rail}_{$phase}_{$case}_mv = $&excursion_mv"
    end
  end
end

* the kicked run against the idle one, in % of each idle phase's charge
let dq_cat_pct = (abs(q_cat) - abs({$idle_plot}.q_cat)) / abs({$idle_plot}.q_cat) * 100
let dq_an_pct = (abs(q_an) - abs({$idle_plot}.q_an)) / abs({$idle_plot}.q_an) * 100
let dq_cat_on_pct = (abs(q_cat_on) - abs({$idle_plot}.q_cat_on)) / abs({$idle_plot}.q_cat) * 100
let dq_an_on_pct = (abs(q_an_on) - abs({$idle_plot}.q_an_on)) / abs({$idle_plot}.q_an) * 100
let d_charge_error_pp = charge_error_pct - {$idle_plot}.charge_error_pct
echo "dq_cat_pct = $&dq_cat_pct"
echo "dq_an_pct = $&dq_an_pct"
echo "dq_cat_on_pct = $&dq_cat_on_pct"
echo "dq_an_on_pct = $&dq_an_on_pct"
echo "d_charge_error_pp = $&d_charge_error_pp"
.endc
