array: trim steps of the source array alone, at DC
* The DAC is at full scale (G0..G4 at VCP) and the trim code steps from 0 to
* 31: each T line is at VCP for a one and at VDD for a zero. OUT is held at
* VDD/2 by Vout, the ammeter. Steps are shares of the current at trim 0.

Vdd vdd 0 {vdd}

* reference current: 6 uA into a bench nmos diode; its copies have a real compliance
Iref0 vdd nref 6u
* long fingers: the copies work at other drain voltages
XMN0 nref nref 0 0 sg13_hv_nmos w=12u l=8u ng=4
XMN1 vbp nref 0 0 sg13_hv_nmos w=12u l=8u ng=4
XMN2 vcp nref 0 0 sg13_hv_nmos w=12u l=8u ng=4

* pmos reference: 4 array fingers at 1.5 uA each, cascoded, diode at VBP
XMPR pr vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4
XMPRC vbp vcp pr vdd sg13_hv_pmos w=32u l=1u ng=4
* vcp level: the bias block's level device
XMPL vcp vcp vdd vdd sg13_hv_pmos w=2u l=1u ng=1

* array under test
Xarray vdd 0 vbp vcp vcp vcp vcp vcp t0 t1 t2 t3 t4 out pdac_array
Vout out 0 {vdd/2}

* trim lines from the code: bit k = floor(c / 2^k) - 2 floor(c / 2^(k+1))
Vcode code 0 0
Bt0 t0 0 v = v(vdd) + (v(vcp) - v(vdd)) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bt1 t1 0 v = v(vdd) + (v(vcp) - v(vdd)) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bt2 t2 0 v = v(vdd) + (v(vcp) - v(vdd)) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bt3 t3 0 v = v(vdd) + (v(vcp) - v(vdd)) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bt4 t4 0 v = v(vdd) + (v(vcp) - v(vdd)) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

.control
save i(vout) v(t0) v(t4) v(vbp) v(vcp)
dc Vcode 0 31 1

let isrc = i(vout)
if length(isrc) ne 32
  echo "array: the sweep did not give 32 points"
  quit 1
end
* trim 0 with the DAC at full scale: 124 fingers
let ifs = isrc[0]
* a dead array, or one whose trim takes current away, has no step to
* measure; so has a nan
if isrc[31] gt ifs
else
  echo "array: trim code 31 gives no more current than trim 0"
  quit 1
end
let steps = (isrc[1,31] - isrc[0,30]) / ifs * 100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let step_15_16_pct = steps[15]
let full_scale_ua = ifs * 1e6
let finger_ua = ifs / 124 * 1e6
let trim_range_pct = (isrc[31] - isrc[0]) / ifs * 100
let vbp_v = v(vbp)[0]
let vcp_v = v(vcp)[0]

echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "full_scale_ua = $&full_scale_ua"
echo "finger_ua = $&finger_ua"
echo "trim_range_pct = $&trim_range_pct"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
.endc
.end
