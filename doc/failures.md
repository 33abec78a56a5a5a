# Design failures

Each failure met while building benstim, with its cause and the fix that
stands in the sources now.

## Circuits

**Dead bias.** The first bias netlist never started: every rail sat at 0 V
with the reference pin at VDD. The IREF port had been left unconnected from
the reference's gate node VBN, so the reference current had nowhere to go.
Fix: IREF drives the cascode's drain and the mirror gate directly, and VBN
is taken from it through a 20 kOhm rhigh resistor that, with VBN's
decoupling, keeps the pin's noise off the rail.

**Source 5.7% strong before trim.** The plan fed the PMOS reference from a
plain NMOS copy of VBN so that no state without current is stable (DR5). That
copy works at 2.4 V of VDS while the reference works at its 0.3 V floor, and
the hv NMOS finger carries 5.7% more current there (1.548 uA against
1.465 uA, tt), which would have used half of the trim range and moved with
VDD. Fix: the feeder is cascoded like the reference, and a start-up device
(gate VBN, source VCN, drain VBP) breaks the zero-current state instead. It
conducts only while VCN is below VBN, and its VGS is -0.18 V or less in
operation at every corner. The VCP and VCN legs stay plain copies, because
their currents only set levels.

**Comparator threshold moved with its last decision.** An SR latch of NOR
gates straight on the StrongARM outputs loaded the two latch nodes
differently in each SR state, and the threshold moved between -1.0 mV and
+1.4 mV with the previous decision. Fix: an inverter on each latch output,
both in the same state at every reset, then a NAND SR latch with EN on its
QB gate. The threshold now stays within 0.2 mV of zero.

**Level shifter too slow.** The first shifter took 149 ns to rise at
ss_cold with VDDL at 1.08 V: its pull-down barely won against the
cross-coupled PMOS load. Fix: a long, weak load (1 um / 1 um and
0.5 um / 2 um) against wider hv pull-downs; the pull-down on XB was widened
once more to 5 um after the margin at ss with VDD at 3.6 V came out thin.

**Shifter outputs random at power-up.** With VDDL absent both pull-downs
are off and the cross-coupled pair decided during the VDD ramp by chance,
so a switch could come up closed. Fix: gate capacitors tie XB to VDD and X
to VSS, so XB follows VDD and the output stays low.

**Floating latch node.** Once the gate capacitors set the power-up state,
X was held by nothing while XB was high, and drifted. Fix: a small NMOS
keeper from X to VSS, gated by XB, which fights no edge.

**Electrode switch drop 53 mV.** A drop read at three output voltages
passed; a continuous sweep of ELEC found 53 mV where the NMOS loses
overdrive in the upper half. Fix: the PMOS half of the switch widened to
64 um, so it carries the upper half.

**Calibration and reset switches too weak.** The first calibration and
reset switches were too small for the whole DAC current that passes through
them at ss_cold. Fix: 8 um NMOS and 16 um PMOS halves, equal on CALN and
REFN (the reset_switch row reads 520 Ohm at ss_cold now).

**Electrode floating at power-up.** Every level shifter powered up low with
VDDL absent, so the shorting and reset switches came up open and the
electrode floated, while the safe state has them closed (DR17). Fix: SH and
RST go through lshift_on, an inverter on VDDL ahead of the same latch with
its outputs crossed; with VDDL absent the latch comes up in its low state,
so the crossed output is high and the switch closed.

**Shorting switch too weak for a residual charge.** With SH closed at
power-up, one full-scale phase's charge left on the double layer (0.37 V)
still held the electrode 37 mV from VMID 40 us after a 1 us ramp at tt (a
copy of the start-up deck run with ngspice, not kept): the
2 um / 4 um switch (1.7 kOhm at ss_cold) was of the order of Rs. Fix: 8 um
NMOS and 16 um PMOS halves; the electrode is then 4.7 mV from VMID at tt
(row electrode_vmid_powerup, at most 50 mV, in the CI run at 021fca4).

**The shared bias starts slowly with four channels.** The startup bench's
1 us ramp on benstim4 (startup4 of `make four` at 127a7ff) settles the
rails to 1% in 15.9, 18.0 and 13.8 us at tt, ss_cold and ff_hot, against
10 us, where the single channel takes 5.3 to 9.4 us; the 100 us ramp
meets it. IREF's 6 uA charges four channels' sink mirror gates on VBN while
the reference's cascode (gate VCN) is still off, so VBN runs to 1.55 V at
8 us against its 0.79 V and the other rails ring back from it. The same
load slows the rails' recovery from a channel's turn-on: at ss_cold the
four-channel top's cathodic charge is 0.16% above the pair bench's with
the same settled current, and its charge errors 0.10 to 0.12% against
0.01 to 0.02%. A start-up device of 2, 4 and 8 um in place of 0.5 um did
not help (doc/attempts/startup_four.md). Not fixed: the bias must drive
four channels' rails as fast as one channel's (signoff/pending).

## Logic

**Search ended at cycle 81 under d_cosim.** An adc_bridge input inside its
threshold band reads unknown, and 0 -> x -> 1 on clk is two rising edges to
Icarus. Fix: the d_cosim wrapper takes each input as 1 only when it is a
known 1.

**62 flip-flops after synthesis.** Yosys re-encoded both phase registers as
one-hot. Fix: `fsm_encoding = "none"` on the phase registers, 56 flip-flops.

**Icarus 13 has no `inside`.** Fix: the outputs are decoded with a `case` on
the next phase.

**Time trim more than doubled the logic's area.** The first anodic time
trim divided by its constants with the `/` and `%` operators, and the
routed logic grew from 7,499 um2 to 18,833 um2, almost all of it the
sequencer's dividers (the flow bench on the working tree before the
commit that added the sub-step trim). Fix: t x 560 is split into code and
cycles by two five-stage restoring divisions, since both quotients are
known to fit in 5 bits, and the dividend is kept in units of one anodic
cycle's share rather than multiplied by the phase's 20 cycles: 14,109 um2
in the same flow.

**Four-channel logic at four times the area.** With the anodic trim's
arithmetic inside each pulse sequencer, the routed four-channel logic came
out at 5,315 cells and 60,430 um2, and the flow took 423 to 474 CPU
seconds a run (the flow bench on the working tree). Only the channel that
drives needs the arithmetic, and the arbiter lets one channel drive at a
time. Fix: one anodic_trim unit, fed by the driving channel's code,
fraction and amplitude: 3,001 cells, 38,874 um2 and 250 to 255 CPU
seconds a run (the flow bench in the CI run at e01b673), the benches
unchanged cycle by cycle.

**Recal's settle wait ran the trim one code up.** In the first lockstep
search a recal's settle wait showed TRM at 10001 in one cycle on every
channel (a four-channel run of the engine with a bench comparator, not
kept). The fraction window's trial pattern read the decision index, which
still held the last fraction decision of the search before, and nothing
tied it to the search phase. Fix: TRM runs one code up only in a search
cycle (rtl/cal_sar.sv, next_code); the unit and engine benches check the
recal's settle words cycle by cycle.

**Icarus 13 and packed arrays of channels.** A bit select of a packed
two-dimensional array with both indices variable (work_next[c][bit])
failed to elaborate, and a constant select inside an always_comb made
Icarus warn that the process is sensitive to the whole vector. Fix: each
channel's registers and decision logic sit in a generate block of their
own (cal_sar's lane[c], benstim_ctrl's channel[c]), written with the
channel's index as a constant, and the round robin walks the channels with
a function rather than a variable declared inside the always_comb, which
Yosys read as a latch loop.

## Layout

**Lone Metal3 pad under minimum area.** The first 2 x 2 trial of the source
array failed M3.d (0.144 um2) on the 0.3 x 0.3 um Metal3 pad of each OUT
via stack, which has no Metal3 line of its own. Fix: the pad is 0.3 x 0.6 um.

**OUT carried 0.9 pF of wiring.** With the mirror drawn as the generator
gives it, the OUT strap of every column ran 0.3 um from the VDD strap, and
the extraction gave OUT 897 fF, 657 fF of it to VDD. Fix: the mirror finger
is turned so that the two straps lie 1.68 um apart with the gate stub
between them, and OUT runs only over the core's columns, not over the ring
of dummies. OUT now carries 501 fF, 254 fF of it to VDD.

**Sink weight fault no longer reached the benches.** The planted fault
that weighted the sink's bits wrongly patched ip/gen_arrays.py, the
schematic of the sink. Once the sink array is drawn, every whole-circuit
bench simulates its extraction, and a patched schematic of the array
reaches no bench. Fix: the fault patches the parent ip/ndac.sp, which stays a
schematic, and joins the switches to the array in reverse bit order
(tests/faults/sink_bits_reversed.patch); the trim bench's low_codes row
fails on it.

**LU.a with tie rings alone.** A scratch copy with N-well ties only in the
bottom and top rows failed LU.a 364 times, since the middle of the 13-row
array lies far over 20 um from either. This is why every row has its own tie
stripe under its VDD rail (DR13).

## Benches

**Trim step 0 to 1 read 3.1 uA.** The first trim code was read 1.8 us after
the whole source DAC turned on, before VCP had recovered from the gate lines'
charge. Fix: the source settles 4 us before the trim count starts.

**Compliance read zero deviation.** In ngspice's control language `&` is a
logical and, not a concatenation, so `vecmax(a & b)` never held a maximum.
Fix: compare and keep.

**Comparisons inside `let`.** ngspice reads `<` and `>` in a `.control` line
as redirection. Fix: `lt`, `gt`, `le` and `ge`.

**A d_cosim port wider than 32 bits.** The first d_cosim wrapper for
CHANNELS channels had one output vector of 32 x CHANNELS + 2 bits (34 for
one channel). The system bench at tt with it ran past its 15-minute limit,
where the same deck had taken 7.3 minutes, and a 14 us stretch of it took
over 2.5 minutes against 44 seconds. A copy of the old 31-bit wrapper with
three more output bits, left unbridged, was as slow; with one more bit (32)
it took 48 seconds. d_cosim's Icarus shim holds one 32-bit vector value for
each port, so what it passes above bit 31 is not the logic's output, and in
that wrapper those bits were the sink's two top bits. Fix: every port of
rtl/benstim_cosim.sv stays within 32 bits (the inputs of up to four
channels, a status port, and a port for each channel), and the system bench
at tt gives its earlier figures again (charge error 0.0077638%).

**d_cosim could not open the logic.** A path relative to the project root
does not hold in the run folder. Fix: the decks name `$ROOT/build/rtl/...`.

**Start-up bench stopped at a crossing.** With the 1 us ramp at tt devices
and slow passives, ngspice stopped at 0.21 us on the bench's reference node,
which an ideal 6 uA source pulls below ground while VDD is under the
diode's threshold. Fix: 1 pF from that node to VDD, the pin's own
capacitance (doc/crossings.md).

**Start-up bench stopped again at a crossing.** After the shorting switch
changed and the bench gained its residual-charge run, the 1 us ramp stopped
at 0.24 us at slow_cold_high, again on the reference node (`signoff sim
benches/crossings.toml startup --corner slow_cold_high` at commit 4f81d19). The 1 pF had
only moved the case. Fix: the bench's reference is a current sink with
compliance, 6 uA from 0.2 V up and falling to zero at ground, so the node
no longer goes below ground while VDD is under the diode's threshold.

**Whole-circuit runs over their CPU budget again.** With the sub-step
trim a system run took 7.0 to 7.5 CPU minutes and a balance run 8.4 to 8.7
in the CI run at commit b7b02e5, every core busy, against the budget's 6
(DR9) and 3.7 to 4.0 at commit 2cd4d4e. The fraction search adds 26 cycles
in which the trim switches between two codes every cycle or two, at tt
between 15 and 16, so all five trim lines and their shifters toggle, and
the balance bench now runs two pulses. The same system deck before and
after the change, side by side at tt on a half-loaded machine, took 4.2
and 5.3 CPU minutes, so part of the rise is the load. Not fixed: the whole
CI run took 24 min 39 s there and 27 min 26 s at commit 2b1dbe4, around the
plan's 25 minutes and inside the specification's 30, and a cheaper deck
would drop the second pulse that the charge row with fine set needs.

**Mismatch record timed out.** The first `make mc-balance` ran while two
whole-circuit crossing runs shared the 8 cores, and every balance run with
its second pulse passed the bench's 15 minutes, as did both crossing runs.
Fix: the record runs alone on the machine, the second pulse follows the
first 6 us after it ends (213 us of simulation in all), and the balance
bench may take 30 minutes a run.

**Comparator bench stopped on some mismatch seeds.** With the clock from a
pulse source, one seed in 20 at tt (and other seeds with other tolerance
settings) stopped with the time step at 1.25e-20 s exactly at a clock
period's start, with a different "trouble" node each time. Tighter
tolerances, rshunt, a smaller maximum step and other integration settings
moved the failure to other seeds; a clock with its start moved by 1 ns
failed at the same point of another period. Fix: the clock is a PWL written
out edge by edge, and all 20 seeds and the three corners run.

**Model's group currents from operating points were wrong.** The first
block deck of the model bench took each group's current from an operating
point, one `op` a state after `alter`ing the controls. Each took about 2 s
of gmin stepping, and the source at full scale with trim 10000 read
185.58 uA against 187.08 uA in a transient: a wrong solution one finger
off, with the floating mid nodes of the fingers that are off (ngspice on the
deck with signoff's tt header and netlist, the tree before commit b9b9532). A `.dc`
sweep of the state took 7 minutes with every point failing gmin and
source stepping. Fix: one transient from the supply ramp, the controls a
function of time (benches/model_blocks.sp), as the trim bench does.

**Model's group currents not settled.** With 1.5 us and then 3 us a
state, the sink and source at full scale still moved by 0.4% and 0.7% over
the state's last microsecond (the deck run by hand at tt, the tree before
commit b9b9532): after a full-scale switch the bias rails
settle by about a decade a microsecond. Fix: 5 us a state (0.001% over the
last microsecond), measured by printing each state's current 1 us before
its end (the bench's settle_pct, 0.014% at tt in the CI run at b2147fe).

**Model's block deck stopped at its edges.** The block deck's controls are
functions of time (B sources), which give ngspice no breakpoints. At tt it
first stopped with the time step too small ("trouble with node bref") where
the reset switches closed again after the second CALN window, at 185 us
(a `signoff sim signoff/benstim.toml model --corner tt` run of the tree
before commit b9b9532); the run was made to end inside that window. With a
100 ns or 200 ns step limit it stopped at the first state edge. Then the
first `make model-mc` (commit 3004c3c, the controls already moving in 20 ns
linear edges) lost 23 of its 60 runs the same way, each a few tens of ns
before a state's edge: 7 at tt, 5 at ss_cold, 11 at ff_hot. Fix: a PWL
source whose corners sit at the start and end of every control edge, so
ngspice steps onto each edge as it does for the PWL controls of the trim
bench.

**Offset deck with a pulse clock stopped.** A short comparator deck for
the model's offset stopped with the time step too small at a clock edge,
with a pulse source and again with a smooth tanh clock ("trouble with node
vbp"). Fix: the model bench runs the comparator bench's own deck
(benches/comparator.sp, its PWL clock, 20 s), whose bisection gives the
offset to 0.1 mV.

**Logic bench: the reset helper waited a cycle.** In the first draft of
tests/logic/ctrl_model_tb.sv the helper that asserts reset in a pulse phase
waited for the next falling edge itself, which would have put each reset a
cycle late and missed the 2-cycle dump phases. Fix: the helper is called at
the falling edge and stops the bench with $fatal otherwise.

**Logic bench: fraction decisions wrong around the model.** With the
sub-step trim the logic bench's own model parameters gave the calibration
node a current slope of 2% and +3% a volt (the transistors' are 0.076% and
-0.015% a volt at tt, the second of the other sign), so CALN ran away with
a time constant of about 1.4 us in the 8-cycle windows, and 112 of 128
balance points across one code kept the wrong fraction. Fix: the bench
takes the slopes measured at tt and puts its balance points at least
1/16 of a step from a fraction threshold; the model leans by up to 0.027
step at such slopes, which the points clear.

**Logic bench: Icarus and the bench's own code.** Icarus rejected a
ternary with a string operand in a message, and a variable initialised in
its declaration inside a loop of an initial block was set only once, at
time 0. Fix: the string is set before the call; the variable is declared
plainly and assigned in the loop.

**Flow: too many cells for 55 flip-flops.** The stock synthesis script
for speed mapped the logic to 707 cells (`bash flow/run_flow.sh` on the
tree before commit b9b9532). At 1 MHz every path has hundreds
of ns to spare. Fix: ABC_AREA = 1 (559 cells after synthesis, 610 after the
flow, 7,500 um2 of cells).

**Flow: CPU time read zero, and a handle used before it was set.** The
flow script's CPU figure read 0 because bash's `times` ran in a subshell
with no children; flow/sta.tcl stopped with "can't read block" because the
database handle was read before it was set. Fix: `times` in the script's
own shell; the handle set right after read_spef.

**Model's balance run counted one cycle too many.** model/balance_tb.sv
counted rising edges from reset release until it saw cal_done, and read
cal_done at the edge that sets it before the flip-flop had taken its new
value, so the model bench printed search_cycles_model = 72 where the logic
bench and the system bench find 71 (the CI run at commit b2147fe). Fix: it
counts falling edges, half a cycle after the edge that sets cal_done.

**Model's fraction an eighth high under mismatch.** In `make model-mc` at
commit c1b9b5f the model kept code 15 with 4/8 at tt sample 1 where the
transistors kept 14 with 3/8, 0.821 pp apart against the agreement row's
0.5. Cause: a step of the trim by one code moves the source's bias rails
(VBP and VCP), and with them every source finger, for about a
microsecond. Bit 0's step up moves about +0.2 pC beyond the static
currents, an eighth of a step's charge over a cycle, and a step across a
carry about -0.2 pC. A fraction window steps the trim up inside the window
and back on the comparator's clock, after the decision, so each window
carries one step's charge more than its static currents. The model had
none of it. Fix: the block deck measures each step's charge in its first
and second microsecond by direction and carry, and the model adds it to
OUT after each step (doc/attempts/model_agreement_mc.md).

**Model's step across a carry too strong.** The first step charges came
from trim lines that all crossed together and moved about 25% more charge
across a carry than the whole circuit, whose level shifters rise and fall
with different delays; the model then read tt sample 5 an eighth high
(0.850 pp from the transistors). Fix: the block deck drives the trim lines
through the IP's own level shifters from 1 ns edges, as the logic does.
The carry's charge depends on the shifters' delays, and so on the skew of
the logic's trim bits.

**Whole-circuit runs over their CPU budget.** With the extracted source array
(about 640 devices in the whole circuit, 110 of them dummies) a system or
balance run took 5.7 to 7.0 CPU minutes at one corner against DR9's 6, and
the model bench 5.3, 6.5 and 5.7 (its cpu_s at tt, ss_cold and ff_hot), in
the CI run at commit 8ea6f3e: the model bench's own budget missed at
ss_cold. Cause: ngspice used
its default solver, SPARSE 1.3 (its log says so), and the decks' 20 ns step
capped every step at 20 ns through the 159 us run, where the logic's and
the clock's edges are breakpoints anyway. Fix: KLU in the decks of the whole
circuit and of the DACs (system, balance, model_cal, model_blocks, startup,
trim, compliance) and a 100 ns step in the system and balance decks.
`signoff sim signoff/benstim.toml BENCH --corner C` at commit dce0a3e, three
such runs at a time on the machine, took 3.5, 4.1 and 3.9 CPU minutes for
system (tt, ss_cold, ff_hot), 3.4, 3.6 and 4.0 for balance, and 3.6, 4.0 and
3.8 for the model bench; at tt the system run had taken 6.1 at commit
8ea6f3e. The figures stayed: the charge error moved from 0.617%, 0.654% and
0.504% to 0.617%, 0.651% and 0.509%, the trim code, search cycles and
post-calibration imbalances kept every printed digit, and so did the
model's figures. In copies of the tt run's deck run by ngspice alone, KLU
with the 20 ns step took 4.8 CPU minutes; lifting ngspice's tighter
truncation tolerance for XSPICE devices as well (xtrtol=7) took 3.3, but it
loosens the error control where the logic meets the circuit, and was not
taken.

**KLU stalled the idle-current and ripple runs.** With KLU for every bench
(the CI run at commit 24f2e6c, stopped by hand after 30 minutes), the iq run
at tt and the three ripple runs were still going after 25 minutes, where they
take 0.3 and 10. In a copy of the iq deck, the first 6 us of the supply ramp
took 9230 Newton iterations over 375 time steps with KLU and 772 over 206
with SPARSE 1.3, 43 against 6 CPU seconds, and the same deck to 7 us took
110 seconds. Both benches hold the logic's inputs with bench resistors
instead of the logic; why KLU converges so much worse there was not found.
Fix: KLU only in the seven decks named above, whose runs in that CI run
finished within 0.005 pp of the run at 8ea6f3e; iq, ripple and the small
decks keep ngspice's default.

**Ripple runs past their time-out with both arrays extracted.** With the
sink array extracted as well, a ripple run (`signoff sim
signoff/benstim.toml ripple --corner C` on the tree of commit 7324f89) took
19 CPU minutes at tt and ff_hot and 38 at ss_cold, against the bench's 20:
61,135 time points of about 20 ms each with SPARSE 1.3, because the
square's edges broke the time step every 50 ns through the whole 130 us
run, though the ripple is applied in 46 us of it, and the 5 ns step limit
held everywhere else. Fix (benches/ripple.sp): each ripple window has its
own pulse source with a pulse count, so no edge lies outside the windows;
a 20 ns step limit; and KLU with rshunt = 1e12 (1 TOhm from every node to
ground, 3 pA a node), with which KLU no longer stalls as it did without
rshunt (the note above; a KLU run without it was stopped after 10 minutes
at tt). The same command with the new deck took 6.8, 7.4 and 5.8 CPU
minutes at tt, ss_cold and ff_hot, one thread a run, with six to eight runs on
the 8-core machine. The figures moved within the deck's own numerical noise, about
0.01 pp: shift_snk_pct and shift_src_pct 0.0091% and 0.0177% at tt before,
0.0050% and 0.0003% after, and 0.0169% and 0.0200% for the same waveform
with the pulse counts alone and the old step limit and solver, all against
the 0.5% limit.

**CI over the plan's 25 minutes with both arrays extracted.** The first
CI run with the sink array drawn and the faster ripple deck (`bash .ci/run`
on a clean clone at commit afa53fc, HOME unset) passed every configuration
in 31 min 50 s of wall time and 204 CPU minutes. Its spec check took 1526 s
and its four planted faults 292 s; the whole-circuit runs took 8.6 to 11.0
CPU minutes each (system, balance), the model bench about 9.5, and the 23
trim runs 1.8 to 2.2 each, 46 in all. The model bench starts after most
others and its runs set the end of the spec check. For about three minutes
in the middle of that run six trial runs of the trim bench shared the
machine. Fix: a 100 ns step limit in the trim bench (1.2 to 1.4 CPU minutes
a run; against the 20 ns runs of that CI run the same codes, and every
figure within 0.0015 % and 0.002 uA at tt, ss_cold and ff_hot and at seeds
1 to 5) and in the model bench's calibration and block decks (7.0 CPU
minutes a run, three at a time; the same codes, fractions and search
lengths at the three corners, the imbalances within 0.001 pp and every
block figure within 0.2%), and a 200 ns step limit in the system and
balance benches (7.6 and 9.4 CPU minutes a run, three of each at a time;
the same codes, search lengths, first decisions and static imbalances at
the three corners, the charge error within 0.0015 pp and the charge
imbalance with fine set within 0.003 pp), each measured with `signoff sim`
of the changed deck at commit afa53fc. Not fixed in full: the CI run at
commit 861760a, with these step limits, passed in 27 min 39 s and 185 CPU
minutes, over the plan's 25 minutes and inside the specification's aim of
30 (doc/attempts/ci_wall_time.md, signoff/pending).
