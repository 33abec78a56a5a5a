* supplies, reference and logic inputs of the whole-circuit decks

* supplies and reference
* tramp: the supply ramp; a deck may set another after the include
.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddl vddl 0 pwl(0 0 {tramp / 2} {vddl})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 {tramp} {vdd/2})
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* clock, reset, stim and fine, through 1 kOhm
* Stim rises 3.7 us after cal_done at VDD = 3.0 V, where reset is released
* last, or later with a longer stim_delay; the logic's own counts
* (build/rtl/counts.inc, from make rtl) give the search's and the pulse's
* lengths. A deck that sets pulses to 2 or 3 gets a stim edge 5 us after
* each pulse ends. fine rises at tfine; by default it is set from the start.
.include $ROOT/build/rtl/counts.inc
.param pulses=1
.param tfine=1n
.param stim_delay=3.2
.param tstim1={tramp + (search_cycles + stim_delay) * 1u}
.param tstim2={tstim1 + (pulse_cycles + 5) * 1u}
.param tstim3={tstim2 + (pulse_cycles + 5) * 1u}
.param tstim2_at={pulses >= 2 ? tstim2 : 1}
.param tstim3_at={pulses >= 3 ? tstim3 : 2}
Vclk clks 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
Vrst rsts 0 pwl(0 0 {tramp * 3.0 / vdd} 0 {tramp * 3.0 / vdd + 2n} {vddl})
Vstim stims 0 pwl(0 0 {tstim1} 0 {tstim1 + 2n} {vddl} {tstim2_at - 10u} {vddl} {tstim2_at - 10u + 2n} 0
+ {tstim2_at} 0 {tstim2_at + 2n} {vddl} {tstim3_at - 10u} {vddl} {tstim3_at - 10u + 2n} 0
+ {tstim3_at} 0 {tstim3_at + 2n} {vddl})
Vfine fines 0 pwl(0 0 {tfine} 0 {tfine + 2n} {vddl})
Rclk clks clk 1k
Rrst rsts rst_n 1k
Rfine fines fine 1k
Cclk clk 0 10f
Crst rst_n 0 10f
Cfine fine 0 10f

* recal held low: the benches calibrate at start-up alone
Rrecal recal 0 1k
Crecal recal 0 10f
