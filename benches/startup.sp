startup: bias rails after a VDD ramp, and the electrode with VDDL absent
* VDD ramps from 0 in {ramp}; VDDL stays at 0 and every logic input is low,
* as before the logic supply comes up.
.include ip/benstim.sp
.param ramp=1u

* supplies
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 {ramp} {vdd/2})
Iref0 bref 0 6u
* reference pin capacitance: with a bare node the 1 us ramp can stop the
* simulator while VDD is below the diode's threshold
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

.option method=gear reltol=1e-4
.tran 20n {ramp + 40u}

.control
save v(vdd) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp) i(vsense)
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

echo "settle_us = $&settle_us"
echo "elec_vddl_off_na = $&elec_vddl_off_na"
.endc
.end
