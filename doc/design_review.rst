Design review
=============

The plan was reviewed before any circuit existed, by reading, with concrete
cases worked through it. Each finding below has its failing case, its
severity, the fix and the test or run that covers it. DR1 to DR9 came from the
first round. DR10 and DR11 came from a second reading of the plan, and DR12
was met while the first circuit was built; each of these was checked against
the circuit as described in its row. DR13 to DR17 came from a reading of the
layout, model and logic plan against the built first circuit. DR18 to DR22
came from a reading of the next steps (the sub-step trim, the drawn sink
array, four channels) against the built design; DR20 and DR21 bear on the
sub-step trim and DR22 on the drawn sink array, which are built, and DR18
and DR19 on the four channels. DR23 to DR27 came from a reading of the
four channels on one engine and the recalibration against the built
design. The four-channel logic is built (lockstep search, request stage and
arbiter, recal with working copies), so DR19, DR25 and DR26 are met in
logic and DR18 and DR23 in the logic's share. The four-channel top is
built in transistors (ip/channel.sp, ip/channel_pair.sp, ip/benstim4.sp)
with its pair bench in CI; the recal bench is not built yet. DR28 to DR33
came from a reading of the drawn channel's plan (step 8) against the whole
plan, the kit's netgen setup and DRC decks and the netlists of the blocks
it draws; DR28 bears on the four-channel top and is met, the others on
blocks not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One trim step into the 2 pF calibration node over a long window moves
       it by volts, not millivolts, so the node rails in every window and a
       comparator that cannot decide at a rail fails.
     - high
     - The node is a current comparison: 3-cycle reset, 2-cycle window, a
       comparator that decides right with its input at either rail.
     - Rows comparator_rails and comparator_offset, and both over 20
       mismatch seeds (comparator_rails_mc, comparator_offset_mc);
       search_cycles.
   * - DR2
     - A resistor floor of 6 uA x rhigh is 0.33 V at ss_cold and 0.16 V at
       ff_hot, over the compliance stack in one and under VDSsat in the other.
     - high
     - The cascode rails come from level devices of the cascode's type, so the
       floor tracks threshold and VDSsat.
     - Rows floor_n and floor_p (1.2 to 1.5 x VDSsat at every corner), and
       both over 20 mismatch seeds (floor_n_mc, floor_p_mc); compliance
       rows.
   * - DR3
     - Switching 124 cascode gates on at a phase edge draws about 1.2 pC from
       VCN and loses about 1% of the cathodic charge.
     - high
     - Dump then steer: a DAC turns on into the dump path two cycles before
       its phase; EL and CAL swap at one clock edge.
     - System bench: charge_error_pct and each phase's charge against its
       settled current x 20 us; row phase_edge_overlap.
   * - DR4
     - The 15-to-16 step swaps 15 fingers for 16, so its sigma is sqrt(31)
       finger sigmas; at 10% a finger the 0.4-1.2% window fails.
     - high
     - Finger mismatch at most 2.2%, one finger device for DAC and trim.
     - Rows mc_step_min and mc_step_max; the trim bench prints the 7-8, 15-16
       and 23-24 steps.
   * - DR5
     - With the reference and rail legs cascoded by each other's rails, the
       state with no current is stable and survives a supply ramp.
     - high
     - No state without current may be stable; benches start from a supply
       ramp. Implemented with a start-up device, see DR12.
     - Row startup at 1 us and 100 us ramps, every corner.
   * - DR6
     - A stim during the search, a reset mid-pulse or a level shifter with
       VDDL absent can drive current into the electrode.
     - high
     - Safe state in reset, stim ignored before cal_done; with VDDL absent
       every shifter powers up low except those of SH and RST, which power
       up closed (DR17).
     - Rows electrode_powerup (at most 25 nA) and electrode_vmid_powerup;
       tests/rtl (stim before cal_done, reset in every pulse phase).
   * - DR7
     - Benches that do not fix which cells are on read +12.9% pre-trim or a
       210 uA sink; an inverted comparator sense runs the search to a rail.
     - medium
     - Sink figure SNK 11111 alone; source figure SRC 11111 with CTR and TRM;
       CMPO = 1 means the source is stronger.
     - Trim and compliance benches; comparator bench; tests/rtl.
   * - DR8
     - The main row's budget had no line for output resistance, edges or
       parasitic charge.
     - medium
     - Residue 0.81% + output resistance 0.1% + edges 0.1% + OUT charge
       0.05%.
     - System bench: trim code, settled imbalance and charge error.
   * - DR9
     - Whole-circuit runs with d_cosim at 10-30 CPU minutes each would take
       CI past its aim several times over.
     - medium
     - At most 6 CPU minutes per whole-circuit run and corner; the ripple and
       iq benches run without the logic.
     - CPU times under "Bench times" below.
   * - DR10
     - With the source fingers 5% strong the full-scale trim is 9; at
       amplitude 1 the anodic phase is 1.05 x (4 + 9) - 16 = -2.4 fingers, so
       both phases sink and the pulse is no longer charge balanced. The fixed
       trim offset against the 16-finger centring cell does not scale with
       amplitude.
     - high
     - The logic scales the offset in the anodic phase:
       TRM = 16 + round((trim - 16) (amp + 4) / 35), exact at full scale; a
       stim with amplitude 0 is ignored.
     - Row low_codes (anodic against cathodic at codes 1, 2, 4, at most one
       finger); tests/rtl checks TRM against the formula for every trim and
       amplitude.
   * - DR11
     - Nothing fixed how long reset must stay low after VDD rises. Released
       at VDD 90%, the search decided its first bit 7 us later, while the
       bias may take up to 10 us to settle to 1%; a wrong first bit cannot be
       undone and leaves the source up to 4% low.
     - high
     - The search waits 40 cycles (2 + 38) after reset release before its
       first trial, so it ends at cycle 71 of 120; reset may be released as
       soon as VDD is in range, and the system bench releases it at 3.0 V.
       The first circuit waited 66 cycles (2 + 64) and ended at cycle 97,
       a 19% margin on search_cycles against 6.9 times the first_decision
       limit; 40 cycles keeps at least 30% on both (41% on the cycles, the
       first decision about 4.4 times its 10 us), and 38 us of wait is
       still four times the 9.4 us that the slowest start-up took. With
       the sub-step trim's 26 cycles of fraction search the wait is 20
       cycles (2 + 18): the search ends at cycle 77 (36% margin) and the
       first decision comes about 24 us after VDD reaches 90%, over twice
       the 10 us.
     - Row first_decision (system bench): from VDD reaching 90% to the
       first decision at least the 10 us that the startup row allows the
       rails. Without the wait (a scratch copy with a 2-cycle settle) it
       read 5.5 us at ff_hot and missed. Row search_cycles; startup shows
       the rails settle in 5.8 us (1 us ramp) and 9.4 us (100 us ramp)
       after VDD reaches 90%. Figures under "Status today".
   * - DR12
     - The plan fed the PMOS reference from a plain NMOS copy of VBN (DR5).
       That copy works at 2.4 V of VDS against the reference's 0.3 V floor and
       carries 5.7% more current, a source-over-sink offset that eats half of
       the trim range and moves with VDD.
     - medium
     - The feeder is cascoded like the reference; a start-up device (gate
       VBN, source VCN, drain VBP) breaks the zero-current state instead,
       with VGS of -0.18 V or less in operation at every corner.
     - Rows startup and imbalance_pre; mc_pretrim.
   * - DR13
     - The kit's generator draws the 4u/2u source finger 3.92 um wide with
       its well surround, so with N-well ties only around the array the
       middle of a 14-column core lies about 27 um from a tie, over LU.a's
       20 um.
     - high
     - An N-well tie stripe runs under the VDD rail of every row.
     - drc of signoff/pdac_array.toml (the kit's deck, LU.a included). A
       scratch copy with ties only in the bottom and top rows failed LU.a
       364 times. The sink array has a substrate tie stripe under every
       row's VSS rail as well (drc of signoff/ndac_array.toml).
   * - DR14
     - Two slots of different groups swapped in the placement table keep the
       netlist graph, so LVS matches, and the centroids move by less than
       half a pitch; a planted fault of that kind is never caught.
     - medium
     - The layout fault puts one G4 slot's via on the T4 track instead,
       which LVS sees as 63 and 17 fingers. The centroid check has its own
       test with swapped tables.
     - Faults pdac_array_wrong_track and ndac_array_wrong_track (lvs of
       each array); tests/layout/test_placement.py on both tables (T0 and
       N0 moved to a corner, two groups off centre in both orders, garbled
       tables).
   * - DR15
     - A circuit fault that the model follows (trim bit 3 with 4 fingers)
       moves the model's and the transistors' imbalance alike, so the
       agreement row cannot fail.
     - medium
     - The model bench also prints its own post-calibration imbalance and
       the worst over pre-trim offsets of -10% to +10%, each with a row at
       1.5%; the circuit fault aims at them.
     - Rows model_post and model_sweep (model bench); fault
       trim_lines_swapped (trim bits 3 and 4 drive each other's gate line,
       so TRM4 switches 8 fingers and TRM3 16), caught by model_sweep.
   * - DR16
     - The smallest distance from N+ to a substrate tie reads 1 um for a
       0.5 x 40 um strip whose far end is 41 um away, so LU.b would pass.
     - medium
     - tools/kit_rules.py measures the largest distance from any point of N+
       outside NWell to its nearest tie, and says so plainly when a layout
       has none.
     - tests/tools/test_kit_rules.py (the long strip in both orientations
       reads 41 um and fails); `make kit-rules` on both drawn arrays, the
       sink's with N+ outside a well.
   * - DR17
     - Every level shifter powered up low with VDDL absent, so SH and RST
       were open and the electrode floated at power-up, while the plan has
       them closed; the plan also gave the search 33 cycles where 97 were
       built.
     - medium
     - SH and RST go through lshift_on, which powers up high: an inverter
       on VDDL ahead of the lshift latch, outputs crossed. The shorting
       switch is 8 um / 16 um, so that one full-scale phase's charge left on
       the double layer (0.37 V) is gone within 40 us of power-up. The
       search now ends at cycle 71 (DR11), and the logic's unit bench takes
       its lengths from the RTL's parameters.
     - Row electrode_vmid_powerup (start-up bench, at most 50 mV, from the
       0.37 V residue); the start-up bench also prints CALN's and REFN's
       distance from VMID; the switching bench prints lshift_on's output
       with VDDL absent and after VDDL comes; row search_cycles; the logic
       bench (tests/logic) reads the expected count from the RTL's
       parameters; the datasheet gives the sequences as built.
   * - DR18
     - Four channels on shared cascode rails: one channel's 140 cascode
       gates turning on move VCP by about 0.29 V while another channel is in
       its phase, about 1% of that phase's charge.
     - high
     - No channel's DAC or trim gates switch while another channel's EL is
       on, unless per-channel rails are shown within the Iq row.
     - The arbiter grants one span at a time (rtl/arbiter.sv); the engine
       bench checks every cycle that no two spans overlap and that no EL is
       on while another channel switches; fault arbiter_early. The
       crosstalk record (transistors) is not made.
   * - DR19
     - Four searches one after another take 245 cycles against the 120
       allowed.
     - high
     - One engine runs the four searches in lockstep, each channel with its
       own calibration nodes and comparator.
     - rtl/cal_sar.sv over CHANNELS; the engine bench (every code over four
       channels at the single channel's 77 cycles); the pair bench
       (transistors) is not built.
   * - DR20
     - The benches raised stim and stopped at times fixed for the 71-cycle
       search; with a longer search the stim comes before cal_done and is
       ignored, so no pulse runs.
     - high
     - make rtl writes build/rtl/counts.inc from the logic's own
       parameters (benches/counts.sv); the harness takes the stim edges and
       the decks their stop times from it.
     - system and balance benches at every corner (search_cycles 77 and a
       pulse in each); the model bench's calibration (model_cal.sp).
   * - DR21
     - With the balance above code 31, the fraction search's k + 1 wraps to
       00000 in 5 bits, every fraction trial is kept and rounding keeps
       code 0: the anodic phase runs 23% low.
     - high
     - At k = 31 the windows run at 31 alone and the fraction is forced to
       0; the anodic time trim is clamped to code 31 with no cycle above it;
       the truncating fraction is centred by half its LSB.
     - Logic bench cases at 31 + 5/16, 31 + 11/16, 31.97 and 33, and balance
       points off code + 1/2; fault fraction_wraps (the guard left out),
       caught by logic_failures.
   * - DR22
     - The rail drop of a one-end fed array budgeted by its largest drop
       fails on the drawn source array (0.7 mV against 0.2 mV), and is the
       wrong measure.
     - medium
     - The budget is the spread of the groups' mean drops, with the largest
       drop reported beside it, for both arrays.
     - Rows source_rail_spread (signoff/pdac_array.toml) and
       sink_rail_spread (signoff/ndac_array.toml), the DC deck of each
       drawn supply rail (benches/rail_drop.py), with the largest drop
       printed beside them; tests/tools/test_rail_drop.py.
   * - DR23
     - Four channels' DACs turning on at one edge put about 0.75 V on VCP
       and cut off every PMOS cascode, the bias's own too; a source still
       low at the first window keeps bit 4.
     - high
     - The channels' DACs turn on one at a time, 2 cycles apart, in the
       settle wait, the last 8 cycles before the first window; a recal
       does the same in an 11-cycle settle.
     - Engine bench and unit bench (the turn-on cycles from the RTL's
       parameters); the pair bench's rails at the first window is not
       built.
   * - DR24
     - VBN and VBP are referenced at the bias, and a channel far down a
       shared supply bus draws a different rail drop in the lockstep search
       (four channels on) than in its own phase: about 0.9% of charge
       error.
     - high
     - Each channel's VDD and VSS are a branch of their own from the node
       where bias_dist takes its references (a star).
     - ip/benstim4.sp and the pair bench, make pair-mc: not built.
   * - DR25
     - A recal that re-enters the start-up search keeps stale fraction
       bits (trial = frac | bit only ever sets bits): 0.4% off at tt.
     - high
     - A recal loads a working copy of each channel's code and fraction
       with 10000 and 0 and writes the kept values at its end.
     - Engine bench (balances moved by 1/8, 1 and 3 steps between
       start-up and recal, across the rounding threshold, to codes 0 and
       31); fault recal_stale; the recal bench (transistors) is not built.
   * - DR26
     - Stims and the recal request had no single decision point: a stim
       and the recal at one edge could close EL while CAL and RST are on
       with both DACs at full scale; gating an enable loses edges with no
       flag; amp latched at the grant may have changed.
     - high
     - One request stage synchronises every stim and the recal once; one
       arbiter decides on all of them each cycle; an edge judged with the
       recal's or earlier is served first, a later one refused; amp and
       fine are latched at the edge; a stim in its own shorting phase is
       held; EL is forced low while the search owns the controls; dropped
       and refused flags.
     - Engine bench (stim edges swept around each span's end and the
       recal's edge, amp set to 0 during a hold, four channels at 5 kHz,
       exactly one pulse or flag an edge); unit bench; fault
       recal_mid_pulse.
   * - DR27
     - The pair and recal benches add about 100 CPU minutes to a CI run
       that already fills 8 cores.
     - medium
     - The recal bench is one channel; the four-channel runs, the mismatch
       seeds and the crosstalk are records outside CI; the new planted
       faults aim at the logic bench.
     - The timed CI run (doc/attempts/ci_wall_time.md).
   * - DR28
     - The sink's supply path carries 210 uA in the search, 186 uA in the
       cathodic and 24 uA in the anodic phase, so each ohm from the sink's
       sources to the star is about 0.038% of charge error by hand.
     - medium
     - The whole path, strap and branch, held to 0.5 Ohm (0.02%), carried
       as Rparasitic in ip/channel_pair.sp; the rail-drop deck solves it in
       the three states.
     - Row sink_path_charge (signoff/ndac_array.toml); the pair bench's
       charge rows with the branches.
   * - DR29
     - A drawn macro judged only at DC, with its wire loads gone, leaves its
       drawn wiring out of every transient, since extraction is capacitance
       only.
     - high
     - ip/channel.sp keeps its wire loads between blocks, re-sized from the
       macro's extraction; the macro's row is a transient on the extracted
       channel.
     - Not built (step 8b).
   * - DR30
     - Four cap_cmim units against one device fail the kit's netgen setup,
       which adds area and perimeter; the bias's 82 um caps break MIM.g.
     - medium
     - Schematics hold each capacitor as the units drawn, one instance
       each.
     - Not built (step 8).
   * - DR31
     - CALN carries OUT's drains (about 3.4 pF) and REFN about 1.2 pF, so
       equal injection still leaves a difference and a 2 mV replica row
       fails a correct layout.
     - medium
     - The row states the threshold current, (V_REFN - V_CALN) C_CALN / W,
       at most 20 nA, with both extracted arrays on OUT.
     - Not built (step 8a).
   * - DR32
     - SH and RST as copies of lshift fail the macro's LVS, and a netlist
       edited to match powers them up open.
     - medium
     - lshift_on becomes a flat leaf of its own, drawn and listed.
     - Not built (step 8b).
   * - DR33
     - The source array's own rail drop is 0.72 mV at full scale and 0.37
       mV at code 16, so the source runs about 0.28% stronger at code 16
       than where it was trimmed, which no transient sees.
     - high
     - The source array's straps redrawn like the sink's, for a mean drop
       of at most 0.06 mV at full scale; a row at 0.05% of charge at codes
       31, 16, 8, 4 and 1.
     - Not built (step 8a).

Status today
------------

Figures from the CI run ``bash .ci/run`` on a clean clone at commit 861760a
(``signoff run`` of signoff/benstim.toml, signoff/ndac_array.toml and
signoff/pdac_array.toml, each SIGNOFF PASS), at the corners tt, ss_cold and
ff_hot, with both extracted arrays in every bench that holds both DACs; the
mismatch rows at tt over signoff's 20 fixed seeds. The analog circuit is
that of commit 021fca4 with the sink array drawn since 7324f89; the logic
has the sub-step trim since b7b02e5. The four-channel logic came at
2a84ef3, whose CI run (SIGNOFF PASS on all three configurations) gave the
same figures but for the charge errors of the system bench (0.008%, 0.084%
and 0.041% at tt, ss_cold and ff_hot, against 0.007%, 0.083% and 0.042%)
and the logic's rows; the rows DR18, DR19 and DR23 to DR27 quote that
run. The four-channel top in transistors came at 18decb4 to bc9e5a9; the
rows DR18, DR19, DR23, DR24, DR27 and DR28 quote the CI run at a7871ea
(SIGNOFF PASS on all three configurations, every other figure as before),
the records make four, make pair-mc and make crosstalk, and the drawn sink
array's configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - #
     - Shown by
     - Status
   * - DR1
     - comparator bench (comparator_rails, comparator_offset and both over
       20 seeds); system bench (search_cycles)
     - Met: no wrong decision with CALN at either rail or near VMID, at
       every corner and in every seed; threshold -0.15 mV worst over the
       corners and -8.5 to +7.1 mV over the seeds (limit 20 mV); the search
       ends at cycle 77 at every corner.
   * - DR2
     - bias bench (floor_n, floor_p and both over 20 seeds); compliance
       bench
     - Met: sink floor 1.28 to 1.42 x VDSsat and source floor 1.33 to 1.38
       over the corners, 1.30 to 1.41 and 1.32 to 1.38 over the seeds
       (window 1.2 to 1.5); source within 0.056% and sink within 0.31% of
       their mid-rail currents from 0.6 V to VDD - 0.6 V.
   * - DR3
     - system bench (charge_error_pct, each phase's charge against its
       settled current x 20 us); switching bench (phase_edge_overlap)
     - Met: charge error 0.007% to 0.083% with fine set; the cathodic
       charge within 0.031% of its settled current x 20 us (with fine set
       the anodic phase runs at two codes, so its settled current is not
       its average); EL makes before CAL breaks by 1.41 ns at least
       (ff_hot).
   * - DR4
     - trim bench over 20 seeds (mc_step_min, mc_step_max); array bench of
       signoff/pdac_array.toml
     - Met on both extracted arrays: steps 0.70% to 0.92% of the sink's full
       scale over the seeds (the source array alone, signoff/pdac_array.toml:
       0.70% to 1.00% of its own full scale).
   * - DR5
     - startup bench, 1 us and 100 us ramps (row startup)
     - Met: the rails settle within 9.39 us of VDD reaching 90% (100 us
       ramp, ss_cold), 5.3 us at best with the 1 us ramp; no zero-current
       state was met.
   * - DR6
     - startup bench (electrode_powerup, electrode_vmid_powerup);
       tests/rtl
     - Met: electrode current with VDDL absent 0.22 nA worst (ss_cold,
       limit 25 nA), now the closed shorting switch's own; tests/rtl pass
       (53954 checks).
   * - DR7
     - trim, compliance and comparator benches; tests/rtl
     - Met: the benches fix the cell states; the comparator bench and the
       search agree on the sense (integer code 15 and fraction 5/8 to 7/8
       at every corner, the trim bench's crossing between 15 and 16).
   * - DR8
     - system bench (trim code, fraction, charge error); balance bench
     - Met: rounded code 16, static imbalance +0.07% to +0.23% at it
       (row imbalance_round, at most 0.5), charge error 0.007% to 0.083%
       with fine set (row main_fine, at most 0.2), inside the 1.5% budget;
       rounding and the time trim are the sub-step trim of the plan's step
       4.
   * - DR9
     - bench times below
     - Missed since the sub-step trim, and further with both arrays
       extracted: with every core busy a system run takes 9.5 to 9.8 CPU
       minutes, a balance run with its two pulses 11.3 to 12.3 and the
       model bench 7.7 to 8.1 (limit 6). The whole CI run took 27 min 39 s,
       over the plan's 25 minutes and inside the specification's aim of 30,
       after three attempts on the bench decks (doc/attempts/ci_wall_time.md;
       listed in signoff/pending).
   * - DR10
     - trim bench (low_codes); tests/rtl
     - Met with fine clear: anodic against cathodic at codes 1, 2 and 4
       within 0.095 uA worst (limit 1.5 uA). With fine set the time trim's
       scaling is checked in the logic's benches alone.
   * - DR11
     - system bench (first_decision, search_cycles); startup bench
     - Met with the 20-cycle wait: the search ends at cycle 77 of 120 (36%
       margin) and the first decision comes 23.5 to 25.5 us after VDD
       reaches 90% (limit at least 10 us). The datasheet's Sequences
       state when rst_n may be released.
   * - DR12
     - trim bench (imbalance_pre, mc_pretrim)
     - Met: pre-trim imbalance 0.08% to 0.25% over the corners and 2.53%
       worst over the seeds, against 10%.
   * - DR13
     - drc of signoff/pdac_array.toml and signoff/ndac_array.toml
     - Met: the kit's deck finds no violation in either array.
   * - DR14
     - faults pdac_array_wrong_track and ndac_array_wrong_track;
       tests/layout/test_placement.py
     - Met: each fault fails its array's lvs; the placement check's tests
       pass on both tables (33 cases).
   * - DR15
     - rows model_post and model_sweep (bench model_alone); fault
       trim_lines_swapped
     - Met: the model's own imbalance at its rounded code +0.07% to +0.24%
       and its worst over pre-trim offsets of -10% to +10% 0.39% (limits
       1.5%); with trim bits 3 and 4 driving each other's gate line the
       fault fails model_sweep at 4.34% to 4.35% at the three corners.
   * - DR16
     - tests/tools/test_kit_rules.py; ``make kit-rules``
     - Met: the 41 um strip reads 41 um in both orientations and fails; the
       source array has no N+ outside its well, and kit_rules.py says so; on
       the sink array every N+ lies within 5.9 um of a substrate tie (limit
       20 um).
   * - DR17
     - startup bench (electrode_vmid_powerup, CALN and REFN printed);
       switching bench (lshift_on with VDDL absent); search_cycles; logic
       bench (cycle count from the RTL's parameters); doc/datasheet.md
     - Met: from 0.372 V of residual charge the electrode is 3.8 to 8.0 mV
       from VMID 40 us after a 1 us ramp (limit 50 mV); CALN and REFN sit
       at VMID; lshift_on's output stays at VDD until VDDL comes. The
       logic bench finds 77 cycles for every balance point, as the RTL's
       parameters give (no failed check of 5533), and the datasheet gives
       the sequences as built.
   * - DR18
     - logic bench (engine_model_tb.sv, every cycle); fault arbiter_early;
       make crosstalk
     - Met in logic: no two spans overlap and no EL is on while another
       channel switches, in every cycle of the engine bench (no failed check
       of 7441 over the logic bench); with the arbiter one cycle early the
       bench fails 297 checks. On transistors (make crosstalk at 70ceefb):
       one channel's sink turning on 10 us into another's cathodic phase
       adds 0.58 to 0.78% to that phase's charge, its source in the anodic
       phase 0.32 to 0.33%, above the 0.2% row, and its off edge gives most
       of it back (doc/crosstalk.md). In the pair bench channel 1's pulse
       runs after channel 0's span, 50 cycles held, with charge errors of
       0.018 to 0.094%.
   * - DR19
     - logic bench (every code 0 to 31 and both range ends over four
       channels); pair bench
     - Met in logic: four channels at different balance points keep the
       single channel's codes and fractions, cal_done at cycle 77. Met on
       transistors: the pair bench's search ends at cycle 77 at every
       corner, and so does make four's with four channels.
   * - DR20
     - system, balance and model benches at every corner
     - Met: stim and stop times come from build/rtl/counts.inc; every
       corner runs its pulses after the 77-cycle search.
   * - DR21
     - logic bench (cases at 31 + 5/16, 31 + 11/16, 31.97 and 33); fault
       fraction_wraps
     - Met: code 31, fraction 0 and no anodic cycle above 31 in each case;
       with the guard left out the logic bench fails 53 checks.
   * - DR22
     - rows source_rail_spread and sink_rail_spread (bench rail_drop of
       each array's configuration)
     - Met: the spread of the groups' mean drops is 0.067 to 0.073 mV on
       the source's VDD rail and 0.0039 to 0.0043 mV on the sink's VSS rail
       (limit 0.2 mV), the largest single drop 0.90 to 1.17 mV and 0.018 to
       0.026 mV. The plan's estimate for the source, 0.7 mV at the top row
       and about 0.06 mV of spread, took 210 uA; the deck counts all 155
       fingers (232.5 uA) and the Via1 cuts (doc/datasheet.md, "Supply rail
       at full scale").
   * - DR23
     - logic and unit benches (turn-on cycles from the RTL's parameters);
       system bench; pair bench
     - Met in logic: one channel's DACs at a time, 2 cycles apart, the last
       8 cycles before the first window, at start-up and in every recal.
       The single channel's DACs now turn on at settle cycle 15 instead of
       20; the system bench at tt keeps search_cycles 77, the first
       decision at 24.5 us and a charge error of 0.0078% (0.0074% before).
       Met with two channels: as the first window opens the pair bench's
       VBN and VBP lie within 0.031 mV of their idle values and VCN and VCP
       within 0.031 mV (rows at 0.1 and 5 mV). Missed with four (make four
       at 127a7ff): VBN +0.285 and VBP -0.431 mV at ss_cold, VBP -0.138 mV
       at tt, because the bias's 6 uA legs recover slowly from four
       channels' load; the same load slows the bias's start-up past the
       10 us row (doc/four.md, signoff/pending).
   * - DR24
     - pair bench, make pair-mc
     - Met: each channel of ip/benstim4.sp is fed from the star by a
       branch of its own. The pair bench's charge errors with the branches
       are 0.012 to 0.094% at the three corners (row 0.2%), make four's
       0.010 to 0.123% over four channels, and in make pair-mc (4 seeds at
       tt) channel 1's balance point with channel 0 searching beside it
       lies within 1/8 step of the point it finds alone (doc/pair_mc.md).
   * - DR25
     - logic bench (balances moved between start-up and recal); fault
       recal_stale
     - Met in logic: every recal follows balances moved by 1/8, 1 and 3
       steps, across the rounding threshold both ways and to codes 0 and
       31; with the kept bits reused the logic bench fails 117 checks. The recal
       bench on transistors is not built.
   * - DR26
     - logic and unit benches; fault recal_mid_pulse
     - Met in logic: every stim edge at a nonzero amplitude gives exactly
       one pulse or one flag, with stim edges swept from -4 to +4 cycles
       around each span's end and the recal's edge, four channels at 5 kHz
       with no drop, EL never on with its channel's CAL, CMPEN, CMPCLK or
       an open RST; with the recal taken during a pulse the bench fails 107
       checks. The plan's other recal fault, a recal search that leaves EL
       as it was, is not planted: a recal starts only when no pulse runs,
       so EL is already low, and a patch that drops the EL gate changes no
       output that any bench could see.
   * - DR27
     - the timed CI run
     - Missed: the CI run at a7871ea, with the pair bench at three
       corners (21 to 22 minutes a run), took 55 min 40 s and 284 CPU
       minutes (doc/attempts/ci_wall_time.md). The recal bench is not built
       yet.
   * - DR28
     - row sink_path_charge (bench rail_drop of signoff/ndac_array.toml);
       pair bench
     - Met: the drawn VSS rail and the far channel's branch (XRVSSF, 0.31
       Ohm as written) in the search, cathodic and anodic states give a
       charge error of +0.0148, +0.0190 and +0.0108% at tt, ss_cold and
       ff_hot (limit 0.02%), the path 0.29 to 0.47 Ohm as one resistance.
   * - DR29 to DR33
     - the channel drawn (step 8)
     - Open: not built.

Bench times
-----------

Each run's time in the CI run at commit 861760a, from its folder under
build/signoff/benstim/spec (the first and last file times), on the 8-core
machine with one simulator thread a run and every core busy; a run's wall
time is its CPU time within a few seconds (the model bench's own cpu_s reads
461 to 484 s against 7.7 to 8.1 minutes of wall time). Both arrays are
extracted in every bench that holds a DAC.

.. list-table::
   :header-rows: 1
   :widths: 14 50 12 12 12

   * - bench
     - what it runs
     - runs
     - minutes a run
     - minutes in all
   * - pair
     - bias_dist and two star-fed channels with the four-channel logic:
       ramp, lockstep search, both stims at one edge, channel 1's pulse
       after channel 0's span (201 us); KLU, 200 ns step. Times from the CI
       run at a7871ea
     - 3
     - 21 to 22
     - 64
   * - balance
     - whole circuit with d_cosim: calibration, then two pulses at
       mid-supply, fine clear and set (220 us); KLU, 200 ns step
     - 3
     - 11.3 to 12.3
     - 35.0
   * - system
     - whole circuit with d_cosim: ramp, reset, 20-cycle wait, search with
       its fraction, one full-scale pulse with fine set and the shorting
       phase (165 us); KLU, 200 ns step
     - 3
     - 9.5 to 9.8
     - 28.9
   * - trim
     - source staircase and sink full scale; at tt also 20 seeds; KLU,
       100 ns step
     - 23
     - 1.1 to 1.6
     - 28.6
   * - model
     - the transistors' calibration (whole circuit with d_cosim, 1 us ramp,
       80 us), the block deck (groups, sweeps, shorting switch, CALN, 200
       us), the comparator bench, the model in Icarus; KLU, 100 ns step
     - 3
     - 7.7 to 8.1
     - 23.7
   * - ripple
     - bias, DACs and switches, 20 us phase averages with and without the
       10 MHz ripple, the square only in its windows; KLU with rshunt,
       20 ns step
     - 3
     - 6.4 to 8.1
     - 21.5
   * - flow
     - the logic through the stock OpenROAD flow on one thread, timed at
       both corners; run once a corner, as the row area_logic has no corner
       list
     - 3
     - 3.4 to 3.6
     - 10.3
   * - startup
     - 1 us ramp (twice: with and without the residual charge) and 100 us
       ramp; KLU
     - 6
     - 1.3 to 2.1
     - 10.1
   * - comparator
     - decisions at the rails and the offset search; at tt also 20 seeds
     - 23
     - 0.3 to 0.4
     - 8.2
   * - model_alone
     - the model bench without the transistors' calibration
     - 3
     - 1.8 to 1.9
     - 5.5
   * - compliance
     - output swept across the supply, each DAC alone; KLU
     - 3
     - 1.6 to 1.7
     - 4.9
   * - logic, switching, bias, iq
     - the logic's benches in Icarus; shifters and switches; floors (and 20
       seeds at tt); supply current
     - 28
     - 1.1 at most
     - 2.2

In the CI run at 2a84ef3, with the four-channel logic, the logic bench took
1.5 minutes (the engine bench and the reset test at four channels added)
and the flow bench 4.8 to 4.9 minutes a run (the four-channel logic, one
shared anodic trim unit); the other benches took what the table gives,
within the machine's spread, and the seven planted faults 390 s.
In the CI run at a7871ea the pair bench took 21 to 22 minutes a run, the
system bench 8, the balance bench 10 and the model bench 11 (its block
runs now step the trim through the level shifters), and the seven planted
faults 667 s; the spec check took 2547 s, because signoff starts the pair
runs after the locked rows' runs, about 20 minutes in.

The budget is at most 6 CPU minutes for a whole-circuit run at one corner
(DR9), and the whole CI run at most 25 minutes. With the sink array
extracted as well the whole-circuit runs grew again: the first CI run with
both arrays (commit afa53fc, the ripple deck already changed) took 31 min
50 s and 204 CPU minutes, with system runs of 8.6 to 9.4 minutes, balance
10.5 to 11.0, model about 9.5, ripple about 7 and trim 1.8 to 2.2. The
trim and model decks then took a 100 ns step limit and the system and
balance decks 200 ns (doc/failures.md): the CI run at 861760a took 27 min
39 s of wall time and 185 CPU minutes (``bash .ci/run`` on a clean clone
under /usr/bin/time, HOME unset), signoff's spec check 1343 s of it, the
four planted faults 222 s, and signoff/ndac_array.toml and
signoff/pdac_array.toml (drc, lvs, extraction, 23 array runs each, the
rail deck and a fault) about half a minute each. With every core busy the
system and balance runs took longer than they did three at a time on the
machine (7.6 and 9.4 minutes), so part of each run's time is the load.
The CI run at e3f0fd1 (documents, record comments and a test case's file
name changed) gave the same table in 28 min 8 s and 184 CPU minutes.
signoff starts the benches' runs in the order in which the rows first name
them, so the model bench starts after the trim, compliance, ripple and
startup runs and its runs set the end of the spec check. The records
outside CI: ``make mc-balance`` (doc/mismatch.md) at 7324f89, 21
whole-circuit runs of 295 us with three pulses each, took 1 h 17 min and
324 CPU minutes with six at a time and other jobs on the machine; ``make
model-mc`` (doc/model_mc.md) at c1b9b5f, 63 runs, 38 min and 149 CPU
minutes four at a time.

With only the source array drawn, the CI run took 24 min 39 s and 166 CPU
minutes at commit b7b02e5 and 27 min 26 s and 185 CPU minutes at 2b1dbe4.
The first circuit, with a source array of 128 four-finger devices on the schematic,
took 4.0 CPU minutes for a system run and 3.9 for a balance run at tt
(commit b731479), and its CI run 10 min 40 s.
