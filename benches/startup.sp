startup: bias rails after a VDD ramp, and the electrode with VDDL absent
* VDD ramps from 0 in {ramp}; VDDL stays at 0 and every logic input is low,
* as before the logic supply comes up. A second run starts with the double
* layer charged by one full-scale cathodic phase (186 uA x 20 us into 10 nF,
* 0.372 V below VMID), as a supply loss in mid-pulse leaves it: the shorting
* switch, closed at power-up (DR17), must bring the electrode back to VMID.
.include ip/benstim.sp
.param ramp=1u
.param vres=0
.csparam ramp_cs = {ramp}

* supplies
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 {ramp} {vdd/2})
* reference: 6 uA with the compliance of a real current sink. An ideal
* source pulled bref below ground while VDD was under the diode's threshold
* and stopped the 1 us ramp at some crossings (doc/crossings.md); this one
* gives its full 6 uA from 0.2 V up (bref sits near 2 V in operation)
Bref bref 0 I = 6u * 0.5 * (1 + tanh((v(bref) - 0.1) / 0.025))
* reference pin capacitance
Cbref bref vdd 1p
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit, logic unpowered
Xdut vdd vss vss iref vmid elec lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo cmpo benstim
Rlo lo vss 500
Ccmp cmpo 0 10f

* electrode, Vsense is the ammeter
Vsense elec e0 0
Rs e0 e1 1k
Cdl e1 vmid 10n
Rct e1 vmid 10Meg
.ic v(e1)={vres}

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
.tran 20n {ramp + 40u}

.control
save v(vdd) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp) i(vsense) v(elec) v(vmid)
+ v(xdut.xch.caln) v(xdut.xch.refn)
run

* time of VDD at 90%
let tend = time[length(time) - 1]
let tlast = tend - 0.1u
meas tran vfinal find v(vdd) at=$&tlast
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1

* last time each rail is outside 1% of its final value
let settle = 0
foreach rail vbn vcn vbp vcp
  unlet fin
  meas tran fin find v(xdut.$rail) at=$&tlast
  let outside = time * (abs(v(xdut.$rail) / fin - 1) gt 0.01)
  let t_rail = vecmax(outside) - t90
  if t_rail gt settle
    let settle = t_rail
  end
end
let settle_us = settle * 1e6

* electrode current with VDDL absent, after the ramp
let e0 = t90 + 10u
meas tran i_elec avg i(vsense) from=$&e0 to=$&tlast
let elec_vddl_off_na = abs(i_elec) * 1e9

* the calibration nodes, held at VMID by the reset switches (DR17)
meas tran vmid_last find v(vmid) at=$&tlast
meas tran caln_last find v(xdut.xch.caln) at=$&tlast
meas tran refn_last find v(xdut.xch.refn) at=$&tlast
let caln_vmid_mv = abs(caln_last - vmid_last) * 1e3
let refn_vmid_mv = abs(refn_last - vmid_last) * 1e3

echo "settle_us = $&settle_us"
echo "elec_vddl_off_na = $&elec_vddl_off_na"
echo "caln_vmid_mv = $&caln_vmid_mv"
echo "refn_vmid_mv = $&refn_vmid_mv"

* electrode's distance from VMID at the end, starting from the residual
* charge (VMID is 0 at t = 0, so v(e1) is the charge's voltage). Run with
* the 1 us ramp alone: with the 100 us ramp the switch closes while VDD is
* still low and the electrode has 100 us more to settle.
if $&ramp_cs lt 10u
  alterparam vres = -0.372
  reset
  run
  let tend = time[length(time) - 1]
  let tlast = tend - 0.1u
  meas tran elec_end find v(elec) at=$&tlast
  meas tran vmid_end find v(vmid) at=$&tlast
  let elec_vmid_mv = abs(elec_end - vmid_end) * 1e3
  echo "elec_vmid_mv = $&elec_vmid_mv"
end
.endc
.end
