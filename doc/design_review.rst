Design review
=============

The plan was reviewed before any circuit existed, by reading, with concrete
cases worked through it. Each finding below has its failing case, its
severity, the fix and the test or run that covers it. DR1 to DR9 came from the
first round. DR10 and DR11 came from a second reading of the plan, and DR12
was met while the first circuit was built; each of these was checked against
the circuit as described in its row. DR13 to DR17 came from a reading of the
layout, model and logic plan against the built first circuit.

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
     - Rows comparator_rails and comparator_offset; search_cycles.
   * - DR2
     - A resistor floor of 6 uA x rhigh is 0.33 V at ss_cold and 0.16 V at
       ff_hot, over the compliance stack in one and under VDSsat in the other.
     - high
     - The cascode rails come from level devices of the cascode's type, so the
       floor tracks threshold and VDSsat.
     - Rows floor_n and floor_p (1.2 to 1.5 x VDSsat at every corner);
       compliance rows.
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
     - Safe state in reset, stim ignored before cal_done, shifters power up
       low with VDDL absent.
     - Row electrode_powerup (at most 25 nA); tests/rtl (stim before
       cal_done, reset in every pulse phase).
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
     - CPU times recorded in doc/review.md.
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
     - The search waits 64 cycles after reset release before its first
       trial (97 of 120 cycles); reset may be released as soon as VDD is in
       range, and the system bench releases it at 3.0 V.
     - Row first_decision (system bench): from VDD reaching 90% to the
       first decision at least the 10 us that the startup row allows the
       rails; it reads 69.5 us at ff_hot. Without the wait (a scratch copy
       with a 2-cycle settle) it read 5.5 us at ff_hot and missed. Row
       search_cycles; startup shows the rails settle in 5.8 us (1 us ramp)
       and 9.4 us (100 us ramp) after VDD reaches 90%.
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
       364 times.
   * - DR14
     - Two slots of different groups swapped in the placement table keep the
       netlist graph, so LVS matches, and the centroids move by less than
       half a pitch; a planted fault of that kind is never caught.
     - medium
     - The layout fault puts one G4 slot's via on the T4 track instead,
       which LVS sees as 63 and 17 fingers. The centroid check has its own
       test with swapped tables.
     - Fault pdac_array_wrong_track (lvs); tests/layout/test_placement.py
       (T0 moved to a corner, two groups off centre in both orders, garbled
       tables).
   * - DR15
     - A circuit fault that the model follows (trim bit 3 with 4 fingers)
       moves the model's and the transistors' imbalance alike, so the
       agreement row cannot fail.
     - medium
     - The model bench also prints its own post-calibration imbalance and
       the worst over pre-trim offsets of -10% to +10%, each with a row at
       1.5%; the circuit fault aims at them.
     - Not built yet: the model and its bench are on signoff/pending.
   * - DR16
     - The smallest distance from N+ to a substrate tie reads 1 um for a
       0.5 x 40 um strip whose far end is 41 um away, so LU.b would pass.
     - medium
     - tools/kit_rules.py measures the largest distance from any point of N+
       outside NWell to its nearest tie, and says so plainly when a layout
       has none.
     - tests/tools/test_kit_rules.py (the long strip in both orientations
       reads 41 um and fails); `make kit-rules` on the drawn array.
   * - DR17
     - Every level shifter powers up low with VDDL absent, so SH and RST are
       open and the electrode floats at power-up, while the plan has them
       closed; the plan also gave the search 33 cycles where 97 were built.
     - medium
     - The plan now says 97 cycles and that SH and RST power up closed; the
       start-up bench is to print the electrode's distance from VMID at
       power-up, with a project row.
     - The cycle count is row search_cycles. SH and RST powering up closed,
       and the row on the electrode's distance from VMID, are not built yet
       (electrode_vmid_powerup on signoff/pending).
