system: start-up calibration and one full-scale biphasic pulse
* VDD ramps in 10 us; reset is released as VDD enters its range (3.0 V).
* The logic runs in d_cosim; the IP sees it through 500 Ohm and 1 ns edges.
* fine is set: the anodic phase carries the search's fraction in time.
.include benches/harness.inc
.param tstop={tstim1 + (pulse_cycles + 5.8) * 1u}
.csparam tstop_cs = {tstop}

* electrode: Randles model, Vsense is the ammeter
Vsense elec e0 0
Rs e0 e1 1k
Cdl e1 vmid 10n
Rct e1 vmid 10Meg

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
* largest step 200 ns: the logic's and the clock's edges are breakpoints and
* the error control shortens the steps wherever a node moves (DR9);
* 7.6 CPU minutes a run against about 9 with 100 ns, the same codes, search
* and first decision, the charge error within 0.0015 pp (doc/failures.md)
.tran 100n {tstop} 0 200n

.control
save i(vsense) v(rst_n) v(cal_done) v(el) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(frac0) v(frac1) v(frac2) v(xdut.xch.caln) v(vddl) v(cmpclk) v(vdd)
run

* search cycles: clock edges from reset release up to cal_done
meas tran vl find v(vddl) at=100u
let half = vl / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let first_edge = 0.5u + ceil((t_release - 0.5u) / 1u) * 1u
let search_cycles = floor((t_done - first_edge) / 1u + 1e-3) + 1

* first decision, from VDD reaching 90%: it must come after the bias rails
* have settled, which the startup row allows 10 us from that moment
meas tran vdd_end find v(vdd) at=100u
let v90 = 0.9 * vdd_end
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran t_dec1 when v(cmpclk)=$&half rise=1
let first_decision_us = (t_dec1 - t90) * 1e6

* trim code and fraction the search kept
let t_read = tstop_cs - 1u
let trim_code = 0
let weight = 1
let b = 0
while b lt 5
  unlet tb
  meas tran tb find v(trim$&b) at=$&t_read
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
  meas tran tb find v(frac$&b) at=$&t_read
  if tb gt half
    let trim_frac = trim_frac + weight
  end
  let weight = weight * 2
  let b = b + 1
end

* phases from the electrode switch control
meas tran t_cat_on when v(el)=$&half rise=1
meas tran t_cat_off when v(el)=$&half fall=1
meas tran t_an_on when v(el)=$&half rise=2
meas tran t_an_off when v(el)=$&half fall=2
let c0 = t_cat_on - 0.2u
let c1 = t_cat_off + 0.8u
let a0 = t_an_on - 0.2u
let a1 = t_an_off + 0.8u
meas tran q_cat integ i(vsense) from=$&c0 to=$&c1
meas tran q_an integ i(vsense) from=$&a0 to=$&a1
let charge_error_pct = abs(q_an + q_cat) / abs(q_cat) * 100

* settled currents in each phase, and each charge against them x 20 us
let s0 = t_cat_on + 10u
let s1 = t_cat_off - 1u
meas tran i_cat avg i(vsense) from=$&s0 to=$&s1
let s0 = t_an_on + 10u
let s1 = t_an_off - 1u
meas tran i_an avg i(vsense) from=$&s0 to=$&s1
let settled_imbalance_pct = (abs(i_an) - abs(i_cat)) / abs(i_cat) * 100
let q_cat_vs_settled_pct = (q_cat / (i_cat * 20u) - 1) * 100
let q_an_vs_settled_pct = (q_an / (i_an * 20u) - 1) * 100
let i_cat_ua = abs(i_cat) * 1e6
let i_an_ua = abs(i_an) * 1e6

* waveforms for the datasheet plot (tools/plot_system.py), in the run folder
wrdata system_waves.txt v(xdut.xch.caln) v(el) i(vsense) v(cal_done)

echo "search_cycles = $&search_cycles"
echo "trim_code = $&trim_code"
echo "trim_frac = $&trim_frac"
echo "first_decision_us = $&first_decision_us"
echo "charge_error_pct = $&charge_error_pct"
echo "settled_imbalance_pct = $&settled_imbalance_pct"
echo "i_cat_ua = $&i_cat_ua"
echo "i_an_ua = $&i_an_ua"
echo "q_cat_vs_settled_pct = $&q_cat_vs_settled_pct"
echo "q_an_vs_settled_pct = $&q_an_vs_settled_pct"
.endc
.end
