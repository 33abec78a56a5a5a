startup4: the shared bias's rails after a VDD ramp, with the four channels it feeds
* The startup bench's ramp and reference on ip/benstim4.sp: VDDL absent and
* every logic input low, so the channels are idle and only load the rails.
.include ip/benstim4.sp
.param ramp=1u
.csparam ramp_cs = {ramp}

* supplies
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 {ramp} {vdd/2})
* reference as in the startup bench: 6 uA from 0.2 V up
Bref bref 0 I = 6u * 0.5 * (1 + tanh((v(bref) - 0.1) / 0.025))
Cbref bref vdd 1p
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit, logic unpowered
Xdut vdd vss vss iref vmid e0 e1 e2 e3 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo cmpo0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo cmpo1 lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo cmpo2 lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo cmpo3 benstim4
Rlo lo vss 500
Ccmp0 cmpo0 0 10f
Ccmp1 cmpo1 0 10f
Ccmp2 cmpo2 0 10f
Ccmp3 cmpo3 0 10f

* electrodes
Re0 e0 vmid 1k
Re1 e1 vmid 1k
Re2 e2 vmid 1k
Re3 e3 vmid 1k

.option method=gear reltol=1e-4 klu
.tran 20n {ramp + 40u}

.control
save v(vdd) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp)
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
echo "settle_us = $&settle_us"
.endc
.end
