compliance: full-scale output current against the electrode voltage
* ELEC is swept slowly by Velec, the ammeter, through the closed electrode
* switch. Cell states (DR7): sink SNK 11111 alone; source SRC 11111 with
* TRM 10000 and CTR on.
.include ip/ndac.sp
.include ip/pdac.sp

* supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Vmid vmid 0 {vdd/2}

* reference current: bench pmos mirror with real compliance
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit
Xbias vdd vss iref vbn vcn vbp vcp bias_dist
Xsnk vdd vss vbn vcn sn sn sn sn sn cs out ndac
Xsrc vdd vss vbp vcp sp sp sp sp sp vss vss vss vss sp out pdac
Xsw vdd vss out elec vmid caln refn vdd vss vss vdd vss vdd vdd vss switches

* controls: sink on 15-220 us, source with centring 220-425 us
.param tr=20n
Vsn sns 0 pwl(0 0 15u 0 {15u+tr} {vdd} 220u {vdd} {220u+tr} 0)
Vsp sps 0 pwl(0 0 220u 0 {220u+tr} {vdd})
Rsn sns sn 1k
Rsp sps sp 1k
Rcs sps cs 1k

* electrode voltage: up 0.3 V to VDD - 0.3 V for the sink, down for the source
Velec elec 0 pwl(0 0.3 20u 0.3 220u {vdd-0.3} 225u {vdd-0.3} 425u 0.3)

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
.tran 50n 425u

.control
save i(velec) v(vdd)
run

meas tran vdd_v find v(vdd) at=424u
let span = vdd_v - 0.6

* current at electrode voltage v: sink on the up sweep, source on the down sweep
let tm = 20u + (vdd_v / 2 - 0.3) / span * 200u
unlet mi
meas tran mi find i(velec) at=$&tm
let isnk_mid = -mi
let tm = 225u + (vdd_v / 2 - 0.3) / span * 200u
unlet mi
meas tran mi find i(velec) at=$&tm
let isrc_mid = mi

let dev_snk = 0
let dev_src = 0
let dev45_snk = 0
let dev45_src = 0
let v = 0.45
while v le vdd_v - 0.45 + 1e-6
  let tm = 20u + (v - 0.3) / span * 200u
  unlet mi
  meas tran mi find i(velec) at=$&tm
  let dsnk = abs(-mi / isnk_mid - 1) * 100
  let tm = 225u + (vdd_v - 0.3 - v) / span * 200u
  unlet mi
  meas tran mi find i(velec) at=$&tm
  let dsrc = abs(mi / isrc_mid - 1) * 100
  if dsnk gt dev45_snk
    let dev45_snk = dsnk
  end
  if dsrc gt dev45_src
    let dev45_src = dsrc
  end
  let inner = 0
  if v ge 0.6 - 1e-6
    if v le vdd_v - 0.6 + 1e-6
      let inner = 1
    end
  end
  if inner gt 0
    if dsnk gt dev_snk
      let dev_snk = dsnk
    end
    if dsrc gt dev_src
      let dev_src = dsrc
    end
  end
  let v = v + 0.025
end

let isnk_mid_ua = isnk_mid * 1e6
let isrc_mid_ua = isrc_mid * 1e6
echo "isnk_mid_ua = $&isnk_mid_ua"
echo "isrc_mid_ua = $&isrc_mid_ua"
echo "dev_snk_pct = $&dev_snk"
echo "dev_src_pct = $&dev_src"
echo "dev45_snk_pct = $&dev45_snk"
echo "dev45_src_pct = $&dev45_src"
.endc
.end
