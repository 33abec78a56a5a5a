trim: source and sink DC currents at full scale, trim sweep and low codes
* The output is held at mid-supply by Vout, the ammeter. Cell states (DR7):
* sink figure SNK 11111 alone; source figure SRC 11111 with CTR and TRM t.
.include ip/ndac.sp
.include ip/pdac.sp

* supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0

* reference current: bench pmos mirror with real compliance
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit
Xbias vdd vss iref vbn vcn vbp vcp bias_dist
Xsnk vdd vss vbn vcn n0 n1 n2 n3 n4 c out ndac
Xsrc vdd vss vbp vcp p0 p1 p2 p3 p4 q0 q1 q2 q3 q4 out pdac
Vout out 0 {vdd/2}

* controls, 3.3 V levels through 1 kOhm, 20 ns edges
* 20-26 us sink full scale; 26-94 us source full scale, settling 4 us, then
* TRM 0..31 in 2 us steps; 94-100 us sink codes 1, 2, 4; 100-106 us source
* codes 1, 2, 4; 106-108 us centring cell alone
.param tr=20n
Vn0 n0s 0 pwl(0 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0 94u 0 {94u+tr} {vdd} 96u {vdd} {96u+tr} 0)
Vn1 n1s 0 pwl(0 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0 96u 0 {96u+tr} {vdd} 98u {vdd} {98u+tr} 0)
Vn2 n2s 0 pwl(0 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0 98u 0 {98u+tr} {vdd} 100u {vdd} {100u+tr} 0)
Vn3 n3s 0 pwl(0 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0)
Vn4 n4s 0 pwl(0 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0)
Vp0 p0s 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0 100u 0 {100u+tr} {vdd} 102u {vdd} {102u+tr} 0)
Vp1 p1s 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0 102u 0 {102u+tr} {vdd} 104u {vdd} {104u+tr} 0)
Vp2 p2s 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0 104u 0 {104u+tr} {vdd} 106u {vdd} {106u+tr} 0)
Vp3 p3s 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0)
Vp4 p4s 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0)
Vc cs 0 pwl(0 0 26u 0 {26u+tr} {vdd} 94u {vdd} {94u+tr} 0 106u 0 {106u+tr} {vdd} 108u {vdd})
* binary count of TRM from 26 us, held at zero after the 32nd step
Vt0 t0c 0 pulse(0 {vdd} 32u {tr} {tr} {2u-tr} 4u)
Vt1 t1c 0 pulse(0 {vdd} 34u {tr} {tr} {4u-tr} 8u)
Vt2 t2c 0 pulse(0 {vdd} 38u {tr} {tr} {8u-tr} 16u)
Vt3 t3c 0 pulse(0 {vdd} 46u {tr} {tr} {16u-tr} 32u)
Vt4 t4c 0 pulse(0 {vdd} 62u {tr} {tr} {32u-tr} 64u)
Bt0 q0s 0 v = v(t0c) * (time < 95u ? 1 : 0)
Bt1 q1s 0 v = v(t1c) * (time < 95u ? 1 : 0)
Bt2 q2s 0 v = v(t2c) * (time < 95u ? 1 : 0)
Bt3 q3s 0 v = v(t3c) * (time < 95u ? 1 : 0)
Bt4 q4s 0 v = v(t4c) * (time < 95u ? 1 : 0)
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Rn4 n4s n4 1k
Rc cs c 1k
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k
Rp4 p4s p4 1k
Rq0 q0s q0 1k
Rq1 q1s q1 1k
Rq2 q2s q2 1k
Rq3 q3s q3 1k
Rq4 q4s q4 1k

* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
* a 100 ns step limit, the 20 ns control edges being breakpoints: 1.2 to 1.4
* CPU minutes a run against 1.8 to 2.2 with 20 ns, the same codes and every
* figure within 0.0015 % and 0.002 uA at three corners and five seeds (doc/failures.md)
.option method=gear reltol=1e-4 klu
.tran 20n 108u 0 100n

.control
save i(vout)
run

* settled current at the end of a window; a failed measure stops the run
meas tran isnk_a find i(vout) at=25.8u
let isnk = -isnk_a
let isrc = vector(32)
let k = 0
while k lt 32
  let tm = 31.8u + 2u * k
  unlet mi
  meas tran mi find i(vout) at=$&tm
  let isrc[k] = mi
  let k = k + 1
end

* full-scale figures
let isnk_fs_ua = isnk * 1e6
let pretrim_pct = (isrc[16] - isnk) / isnk * 100
let pretrim_abs_pct = abs(pretrim_pct)
let steps = vector(31)
let k = 0
while k lt 31
  let steps[k] = (isrc[k + 1] - isrc[k]) / isnk * 100
  let k = k + 1
end
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let step_7_8_pct = steps[7]
let step_15_16_pct = steps[15]
let step_23_24_pct = steps[23]

* the code the search keeps: k, the largest with the source not above the
* sink, rounded up to k + 1 where the balance lies half a step or more above
* k (the fraction search's rule; at k = 31 there is no code above)
let code_below = 0
let k = 0
while k lt 32
  if isrc[k] le isnk
    let code_below = k
  end
  let k = k + 1
end
let code = code_below
if code_below lt 31
  let next_code = code_below + 1
  let above = isrc[$&next_code] - isnk
  let below = isnk - isrc[$&code_below]
  if below ge above
    let code = code_below + 1
  end
end

* low codes, with the trim offset scaled as the logic scales it:
* TRM = 16 + round((code - 16) (amp + 4) / 35), half away from zero
meas tran ictr_a find i(vout) at=107.8u
let ictr = -ictr_a
let amps = vector(3)
let amps[0] = 1
let amps[1] = 2
let amps[2] = 4
let errs = vector(3)
let k = 0
while k lt 3
  let tm = 95.8u + 2u * k
  unlet mi
  meas tran mi find i(vout) at=$&tm
  let icat = -mi
  let tm = 101.8u + 2u * k
  unlet mi
  meas tran mi find i(vout) at=$&tm
  let iunits = mi
  let x = (code - 16) * (amps[k] + 4) / 35
  let trm = 16
  if x gt 0
    let trm = 16 + floor(x + 0.5)
  end
  if x lt 0
    let trm = 16 - floor(0.5 - x)
  end
  let ian = iunits + isrc[$&trm] - isrc[0] - ictr
  let errs[k] = abs(ian - icat) * 1e6
  let k = k + 1
end
let lowcode_err_ua = vecmax(errs)

echo "isnk_fs_ua = $&isnk_fs_ua"
echo "pretrim_pct = $&pretrim_pct"
echo "pretrim_abs_pct = $&pretrim_abs_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_7_8_pct = $&step_7_8_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_23_24_pct = $&step_23_24_pct"
echo "trim_code = $&code"
echo "trim_code_below = $&code_below"
echo "lowcode_err_ua = $&lowcode_err_ua"

* the staircase for tools/plot_trim.py: source full scale (A) at each TRM code,
* then the sink's full scale (A); rows with a colon, not figures
let k = 0
while k lt 32
  let ik = isrc[k]
  echo "staircase: $&k $&ik"
  let k = k + 1
end
echo "staircase_sink: $&isnk"
.endc
.end
