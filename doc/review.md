# Review table

One row for each finding on the plan (doc/design_review.rst gives each
failing case and its fix), with the test or run that shows it and its status
today. The figures come from the CI run `bash .ci/run` on a clean clone at
commit 17e60f5 (report build/signoff/benstim/report.json), on the
schematic at the corners tt, ss_cold and ff_hot. The same run on clean
clones at 6a9a66d and at 13b0744 gave the same figures; 13b0744 adds the
row first_decision, whose figures come from that run.

| # | finding | shown by | status today |
|---|---|---|---|
| DR1 | the calibration node rails in every window; the comparator must decide at either rail | comparator bench (rows comparator_rails, comparator_offset); system bench (search_cycles) | met: no wrong decision with the input at either rail, at every corner; offset -0.15 mV worst (limit ±20 mV); the search ends in 97 cycles at every corner |
| DR2 | a resistor floor does not track VDSsat across corners | bias bench (rows floor_n, floor_p); compliance bench | met: sink floor 1.28 to 1.42 x VDSsat, source floor 1.33 to 1.38 x VDSsat over the corners (window 1.2 to 1.5); compliance within 0.31% (sink) and 0.06% (source) from 0.6 V, 0.48% and 0.09% from 0.45 V |
| DR3 | switching the cascode gates at a phase edge takes charge from VCN | system bench (charge_error_pct, each phase's charge against its settled current x 20 us); switching bench (phase_edge_overlap) | met: charge error 0.52% to 0.67%; each phase's charge within 0.05% of its settled current x 20 us at every corner; at the swap EL makes before CAL breaks, by 1.41 ns at least (ff_hot), so the DAC current always has a path |
| DR4 | the 15-16 trim step fails at 10% finger mismatch | trim bench over 20 seeds (mc_step_min, mc_step_max; the 7-8, 15-16 and 23-24 steps printed) | met on the schematic: steps 0.69% to 0.93% over 20 seeds at tt; the extracted array is pending (pdac_array_layout) |
| DR5 | the zero-current state of the bias survives a supply ramp | startup bench, 1 us and 100 us ramps (row startup) | met: the rails settle within 9.37 us of VDD reaching 90% (100 us ramp, ss_cold) and 5.8 us at tt with the 1 us ramp; no zero-current state was met at any corner |
| DR6 | the electrode can see current during the search, a reset or with VDDL absent | startup bench (electrode_powerup); tests/rtl (stim before cal_done, reset in every pulse phase) | met: electrode current with VDDL absent 0.024 nA worst (ff_hot, limit 25 nA); tests/rtl pass (3893 checks). Open: with VDDL absent the shorting and reset switches come up open too, so the electrode floats at power-up rather than being shorted to VMID; the start-up bench measures the current, not the electrode voltage |
| DR7 | benches that do not fix the cell states read the wrong figure; an inverted comparator sense runs the search to a rail | trim and compliance benches (SNK 11111 alone; SRC 11111 with CTR and TRM); comparator bench (CMPO = 1 when CALN > REFN); tests/rtl | met: the benches fix the cell states; the comparator bench and the search agree on the sense (trim code 15 at every corner, the staircase monotonic) |
| DR8 | the main row's budget had no line for output resistance, edges or parasitic charge | system bench (trim code, settled imbalance, charge error) | met: trim code 15, settled imbalance -0.55% to -0.69%, charge error 0.52% to 0.67% over the corners, inside the 1.5% budget |
| DR9 | whole-circuit runs with d_cosim take CI past its aim | times below | met: 4.0 CPU minutes (system) and 3.9 (balance) at tt, against 6; the whole CI run took 10 min 40 s of wall time and 70.6 CPU minutes on 8 cores |
| DR10 | the fixed trim offset reverses the anodic phase at low amplitudes | trim bench (low_codes); tests/rtl (TRM against the formula for every trim and amplitude) | fixed: anodic against cathodic at codes 1, 2 and 4 within 0.10 uA worst (limit 1.5 uA, one finger); tests/rtl check TRM against the formula for every trim and amplitude and that amplitude 0 starts no pulse |
| DR11 | the search can decide its first bit before the bias has settled | system bench (first_decision, search_cycles); startup bench | fixed: the search waits 66 cycles (2 + 64) after reset release and ends at cycle 97 at every corner; reset is released at VDD = 3.0 V in the system bench; the first decision comes 69.5 to 71.5 us after VDD reaches 90% (row first_decision, at least 10 us). With the wait cut to 2 cycles in a scratch copy (`signoff sim signoff/benstim.toml system --corner ff_hot`, not committed) it came 5.5 us after and the row missed |
| DR12 | a plain NMOS feeder of the PMOS reference makes the source 5.7% strong | trim bench (imbalance_pre, mc_pretrim); startup bench | met: pre-trim imbalance 0.08% to 0.25% over the corners (nominal) and 2.73% worst over 20 seeds at tt, against ±10% |

## DR9: time of each bench at one corner

Each bench was run alone at tt with
`/usr/bin/time signoff sim signoff/benstim.toml BENCH --corner tt` at
commit b731479 (the circuits and benches are the same at 17e60f5; only the
startup bench's unit declaration moved), on the 8-core machine, one ngspice
thread a run. CPU is user + system time of signoff and all its children.

| bench | what it runs | wall (s) | CPU (s) |
|---|---|---|---|
| system | whole circuit with d_cosim: ramp, reset, 66-cycle wait, search, one full-scale pulse (185 us) | 238 | 238 |
| balance | whole circuit with d_cosim: calibration, then the settled currents at mid-supply | 235 | 235 |
| trim | source trim staircase and sink full scale; at tt also the 20 mismatch seeds, in parallel | 92 | 640 |
| compliance | output swept across the supply, each DAC alone | 26 | 26 |
| ripple | 20 us phase average with and without the 10 MHz square ripple | 186 | 187 |
| iq | supply current between pulses | 11 | 11 |
| startup | 1 us and 100 us supply ramps | 65 | 113 |
| comparator | decisions at both rails and the offset search | 22 | 23 |
| switching | level shifters and switches | 7 | 8 |
| bias | floor against VDSsat | 1 | 2 |
| unit | gm/Id, VDSsat and mismatch of the unit fingers | 1 | 2 |

The budget is at most 6 CPU minutes for a whole-circuit run at one corner:
the system and balance benches take 4.0 and 3.9 CPU minutes. The whole CI
run (`bash .ci/run`, every bench at three corners, the mismatch seeds and the
planted fault) took 10 min 40 s of wall time and 70.6 CPU minutes. A second
CI run on a clean clone at commit 6a9a66d, after changes to docs, tools and
tests only, gave the same figures in 10 min 45 s, and the run at 13b0744
took 9 min 29 s and 61.4 CPU minutes.
