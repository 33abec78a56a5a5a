* figures of the multi-channel decks (pair, four), sourced after their run
* The deck sets channels (the list of channels with a circuit), rails_at (the
* bias rails' hierarchy, "" or "xdut.") and the vectors tstim_cs and tstop_cs.
.control

* search cycles: clock edges from reset release up to cal_done
meas tran vl find v(vddl) at=100u
let half = vl / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let first_edge = 0.5u + ceil((t_release - 0.5u) / 1u) * 1u
let search_cycles = floor((t_done - first_edge) / 1u + 1e-3) + 1
echo "search_cycles = $&search_cycles"

* first decision, from VDD reaching 90%
meas tran vdd_end find v(vdd) at=100u
let v90 = 0.9 * vdd_end
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran t_dec1 when v(c0_cmpclk)=$&half rise=1
let first_decision_us = (t_dec1 - t90) * 1e6
echo "first_decision_us = $&first_decision_us"

* bias rails as the first window opens, against their idle values
* Idle: every DAC and comparator off since the search's end, the 0.5 us
* before the stim edge. The decks give the stim 8 us after cal_done, so that
* the search's turn-off kick has gone; the microsecond before the first
* turn-on would do only if the bias had settled from power-up by then.
meas tran t_window when v(c0_rst)=$&half fall=1
let idle0 = tstim_cs - 0.6u
let idle1 = tstim_cs - 0.1u
foreach rail vbn vcn vbp vcp
  unlet at_window idle
  meas tran at_window find v({$rails_at}$rail) at=$&t_window
  meas tran idle avg v({$rails_at}$rail) from=$&idle0 to=$&idle1
  let rail_mv = (at_window - idle) * 1e3
  echo "rail_{$rail}_mv = $&rail_mv"
end

* stim edge
meas tran t_stim when v(c0_stim)=$&half rise=1

* each channel: code and fraction, charge error, settled imbalance, wait
let t_read = tstop_cs - 1u
foreach c $channels
  let trim_code = 0
  let weight = 1
  let b = 0
  while b lt 5
    unlet tb
    meas tran tb find v(c{$c}_trim$&b) at=$&t_read
    if tb gt half
      let trim_code = trim_code + weight
    end
    let weight = weight * 2
    let b = b + 1
  end
  let trim_frac = 0
  let weight = 1
  let b = 0
  while b lt 3
    unlet tb
    meas tran tb find v(c{$c}_frac$&b) at=$&t_read
    if tb gt half
      let trim_frac = trim_frac + weight
    end
    let weight = weight * 2
    let b = b + 1
  end

  * phases from the channel's electrode switch control
  unlet t_cat_on t_cat_off t_an_on t_an_off q_cat q_an i_cat i_an t_dump
  unlet charge_error_pct settled_imbalance_pct latency_cycles
  meas tran t_cat_on when v(c{$c}_el)=$&half rise=1
  meas tran t_cat_off when v(c{$c}_el)=$&half fall=1
  meas tran t_an_on when v(c{$c}_el)=$&half rise=2
  meas tran t_an_off when v(c{$c}_el)=$&half fall=2
  let c0 = t_cat_on - 0.2u
  let c1 = t_cat_off + 0.8u
  let a0 = t_an_on - 0.2u
  let a1 = t_an_off + 0.8u
  meas tran q_cat integ i(vsense{$c}) from=$&c0 to=$&c1
  meas tran q_an integ i(vsense{$c}) from=$&a0 to=$&a1
  let charge_error_pct = abs(q_an + q_cat) / abs(q_cat) * 100

  * settled currents over each phase's second half
  let s0 = t_cat_on + 10u
  let s1 = t_cat_off - 1u
  meas tran i_cat avg i(vsense{$c}) from=$&s0 to=$&s1
  let s0 = t_an_on + 10u
  let s1 = t_an_off - 1u
  meas tran i_an avg i(vsense{$c}) from=$&s0 to=$&s1
  let settled_imbalance_pct = (abs(i_an) - abs(i_cat)) / abs(i_cat) * 100

  * latency: clock cycles from the stim edge to the first dump cycle
  meas tran t_dump when v(c{$c}_snk4)=$&half rise=1 td=$&t_stim
  unlet latency_{$c}
  let latency_cycles = floor((t_dump - t_stim) / 1u + 0.5)
  let latency_{$c} = latency_cycles

  echo "trim_code_{$c} = $&trim_code"
  echo "trim_frac_{$c} = $&trim_frac"
  echo "charge_error_pct_{$c} = $&charge_error_pct"
  echo "settled_imbalance_pct_{$c} = $&settled_imbalance_pct"
  echo "latency_cycles_{$c} = $&latency_cycles"
end

* wait: each channel's latency beyond the shortest, the cycles it was held
* while other channels' spans ran
let shortest = 1e9
foreach c $channels
  unlet this
  let this = latency_{$c}
  if this lt shortest
    let shortest = this
  end
end
foreach c $channels
  unlet this wait_cycles
  let this = latency_{$c}
  let wait_cycles = this - shortest
  echo "wait_cycles_{$c} = $&wait_cycles"
end
.endc
