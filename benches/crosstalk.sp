crosstalk: channel 1's DACs switching inside channel 0's phases on the shared bias rails
* No logic: every control is a bench source at VDDL through 500 Ohm, 2 ns
* edges on the logic's 1 us grid. The deck runs twice, kick = 0 and kick = 1.
.include benches/supplies.inc
.include ip/channel_pair.sp

* timing
* Channel 0's pulse starts 30 us after the supply ramp, so that the rails
* have long settled; at(k) is the logic's edge that starts its cycle k.
.param tdump={tramp + 30.5u}
.param tedge=2n
.func at(k) {tdump + k * 1u + tedge}
.param tstop={at(51)}

* channel 1's kicks: 10 us into each phase, 5 cycles long
.param kick=0
.param kick_cycles=5
.param kick_cat={2 + 10}
.param kick_an={29 + 10}
.csparam tdump_cs={at(0)}
.csparam kick_cat_cs={kick_cat}
.csparam kick_an_cs={kick_an}
.csparam kick_cycles_cs={kick_cycles}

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
Ccmp0 c0_cmpo 0 10f
Ccmp1 c1_cmpo 0 10f

* electrodes, Vsense0 and Vsense1 the ammeters
Vsense0 c0_elec c0_e0 0
Rs0 c0_e0 c0_e1 1k
Cdl0 c0_e1 vmid 10n
Rct0 c0_e1 vmid 10Meg
Vsense1 c1_elec c1_e0 0
Rs1 c1_e0 c1_e1 1k
Cdl1 c1_e1 vmid 10n
Rct1 c1_e1 vmid 10Meg

* channel 0: one full-scale pulse, code 31, trim 16, fine clear
* cycles: dump 0-1, cathodic 2-21, gap 22-26, dump 27-28, anodic 29-48,
* shorting from 49 (CAL on in its first cycle)
V0snk c0_snkd 0 pwl(0 0 {at(0)} 0 {at(0) + tedge} {vddl} {at(22)} {vddl} {at(22) + tedge} 0)
V0src c0_srcd 0 pwl(0 0 {at(27)} 0 {at(27) + tedge} {vddl} {at(49)} {vddl} {at(49) + tedge} 0)
V0el c0_eld 0 pwl(0 0 {at(2)} 0 {at(2) + tedge} {vddl} {at(22)} {vddl} {at(22) + tedge} 0
+ {at(29)} 0 {at(29) + tedge} {vddl} {at(49)} {vddl} {at(49) + tedge} 0)
V0cal c0_cald 0 pwl(0 0 {at(0)} 0 {at(0) + tedge} {vddl} {at(2)} {vddl} {at(2) + tedge} 0
+ {at(22)} 0 {at(22) + tedge} {vddl} {at(29)} {vddl} {at(29) + tedge} 0
+ {at(49)} 0 {at(49) + tedge} {vddl} {at(50)} {vddl} {at(50) + tedge} 0)
V0sh c0_shd 0 pwl(0 0 {tramp / 2} {vddl} {at(0)} {vddl} {at(0) + tedge} 0 {at(49)} 0 {at(49) + tedge} {vddl})
R0snk0 c0_snkd c0_snk0 500
R0snk1 c0_snkd c0_snk1 500
R0snk2 c0_snkd c0_snk2 500
R0snk3 c0_snkd c0_snk3 500
R0snk4 c0_snkd c0_snk4 500
R0src0 c0_srcd c0_src0 500
R0src1 c0_srcd c0_src1 500
R0src2 c0_srcd c0_src2 500
R0src3 c0_srcd c0_src3 500
R0src4 c0_srcd c0_src4 500
R0trm0 0 c0_trm0 500
R0trm1 0 c0_trm1 500
R0trm2 0 c0_trm2 500
R0trm3 0 c0_trm3 500
R0trm4 c0_srcd c0_trm4 500
R0ctr c0_srcd c0_ctr 500
R0el c0_eld c0_el 500
R0sh c0_shd c0_sh 500
R0cal c0_cald c0_cal 500
R0rst vddl c0_rst 500
R0cmpclk 0 c0_cmpclk 500
R0cmpen 0 c0_cmpen 500

* channel 1: idle, or with kick = 1 its sink on and off in channel 0's
* cathodic phase and its source in the anodic phase, each into its dump path
* CAL stays on one cycle after the DAC turns off, as the logic holds OUT.
.param kick_level={kick * vddl}
V1snk c1_snkd 0 pwl(0 0 {at(kick_cat)} 0 {at(kick_cat) + tedge} {kick_level}
+ {at(kick_cat + kick_cycles)} {kick_level} {at(kick_cat + kick_cycles) + tedge} 0)
V1src c1_srcd 0 pwl(0 0 {at(kick_an)} 0 {at(kick_an) + tedge} {kick_level}
+ {at(kick_an + kick_cycles)} {kick_level} {at(kick_an + kick_cycles) + tedge} 0)
V1cal c1_cald 0 pwl(0 0 {at(kick_cat)} 0 {at(kick_cat) + tedge} {kick_level}
+ {at(kick_cat + kick_cycles + 1)} {kick_level} {at(kick_cat + kick_cycles + 1) + tedge} 0
+ {at(kick_an)} 0 {at(kick_an) + tedge} {kick_level}
+ {at(kick_an + kick_cycles + 1)} {kick_level} {at(kick_an + kick_cycles + 1) + tedge} 0)
R1snk0 c1_snkd c1_snk0 500
R1snk1 c1_snkd c1_snk1 500
R1snk2 c1_snkd c1_snk2 500
R1snk3 c1_snkd c1_snk3 500
R1snk4 c1_snkd c1_snk4 500
R1src0 c1_srcd c1_src0 500
R1src1 c1_srcd c1_src1 500
R1src2 c1_srcd c1_src2 500
R1src3 c1_srcd c1_src3 500
R1src4 c1_srcd c1_src4 500
R1trm0 0 c1_trm0 500
R1trm1 0 c1_trm1 500
R1trm2 0 c1_trm2 500
R1trm3 0 c1_trm3 500
R1trm4 c1_srcd c1_trm4 500
R1ctr c1_srcd c1_ctr 500
R1el 0 c1_el 500
R1sh vddl c1_sh 500
R1cal c1_cald c1_cal 500
R1rst vddl c1_rst 500
R1cmpclk 0 c1_cmpclk 500
R1cmpen 0 c1_cmpen 500

* KLU solver and a 50 ns step limit
* The net changes are a few hundredths of a percent: with 200 ns steps, as
* in the system bench, they came out up to 0.006 pp away from a 20 ns run,
* with 50 ns within 0.002 pp for 15% more CPU time (doc/crosstalk.md).
.option method=gear reltol=1e-4 klu
.tran 20n {tstop} 0 50n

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

  * rails at channel 0's end: largest excursion from the level in the
  * microsecond before each kick, up to 0.3 us before the edge that ends
  * channel 0's phase
  let last_cat = tdump_cs + 22u - 0.3u
  let last_an = tdump_cs + 49u - 0.3u
  foreach phase cat an
    let w0 = kick_{$phase}_on
    let w1 = last_{$phase}
    let p0 = w0 - 1.1u
    let p1 = w0 - 0.1u
    foreach rail vbn vcn vbp vcp
      unlet level top bottom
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
.end
