model_cal: the transistors' start-up calibration, for the model's agreement
* The harness of the system bench with ELEC held at VMID and a 1 us supply
* ramp (the start-up bench's fast case): reset is released as VDD reaches
* 3.0 V, about 1 us, and the run ends 2 us after the search ends (the logic's
* search_cycles later, build/rtl/counts.inc); it prints the code and fraction
* that the search kept and when it ended. The 10 us ramp of the system bench
* would add 9 us of whole-circuit transient before the same search.
.include benches/harness.inc
.param tramp=1u
.param tstop={tramp + (search_cycles + 2) * 1u}
.csparam tstop_cs = {tstop}

Velec elec 0 pwl(0 0 {tramp} {vdd/2})

* a 100 ns step limit: against 50 ns, the same code,
* fraction and end of search at the three corners, and with the block deck's
* 100 ns, the model bench in about 18% less time (doc/failures.md)
* KLU solver: less CPU time than with ngspice's default, SPARSE 1.3 (DR9)
.option method=gear reltol=1e-4 klu
.tran 100n {tstop}

.control
save v(cal_done) v(vddl) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(frac0) v(frac1) v(frac2)
run
* the logic's supply, up long before; the code and fraction 100 ns before the end
let t_supply = tstop_cs - 3u
let t_read = tstop_cs - 100n
meas tran vl find v(vddl) at=$&t_supply
let half = vl / 2
meas tran t_done when v(cal_done)=$&half rise=1
let t_done_us = t_done * 1e6
echo "cal_done_us = $&t_done_us"
let trim_code = 0
let k = 0
while k lt 5
  unlet bit
  meas tran bit find v(trim$&k) at=$&t_read
  if bit gt half
    let trim_code = trim_code + 2 ^ k
  end
  let k = k + 1
end
echo "trim_code = $&trim_code"
let trim_frac = 0
let k = 0
while k lt 3
  unlet bit
  meas tran bit find v(frac$&k) at=$&t_read
  if bit gt half
    let trim_frac = trim_frac + 2 ^ k
  end
  let k = k + 1
end
echo "trim_frac = $&trim_frac"
.endc
.end
