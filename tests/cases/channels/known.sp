channels.ctl on stand-in waveforms of known figures
* Two channels: channel 0 at code 16 + 6/8, 0.2 uA strong in its anodic
* phase (charge error 0.2/186 = 0.10753%), its dump 3 cycles after the
* stim; channel 1 at 15 + 3/8, 0.9 uA weak (0.5%), its dump 53 cycles after
* the stim, so held 50. Search from release at 9.09 us
* to cal_done at 85.504 us: 77 cycles; first decision 24.5 us after VDD's
* 90%; rails at the window (32.5 us) against idle (the 0.5 us before the
* stim at 88.7 us): +0.05, -1, +0.02 and +0.7 mV; VBN's start-up tail before
* the first turn-on and its step after the stim are in neither. Each
* channel's SNK4 is on through the search as well as in its dump.
.csparam tstim_cs = 88.7e-6
.csparam tstop_cs = 250e-6
Vddl vddl 0 1.2
Vdd vdd 0 pwl(0 0 10u 3.3)
Vrst rst_n 0 pwl(0 0 9.09u 0 9.092u 1.2)
Vdone cal_done 0 pwl(0 0 85.504u 0 85.506u 1.2)
Vclk c0_cmpclk 0 pwl(0 0 33.5u 0 33.502u 1.2 34u 1.2 34.002u 0)
Vwin c0_rst 0 pwl(0 1.2 32.5u 1.2 32.502u 0)
Vbn vbn 0 pwl(0 0.83 17u 0.81 20u 0.8 32u 0.8 32.4u 0.80005 32.6u 0.80005 33u 0.8 88.8u 0.8 88.9u 0.9)
Vcn vcn 0 pwl(0 1.1 32u 1.1 32.4u 1.099 32.6u 1.099 33u 1.1)
Vbp vbp 0 pwl(0 2.3 32u 2.3 32.4u 2.30002 32.6u 2.30002 33u 2.3)
Vcp vcp 0 pwl(0 2.0 32u 2.0 32.4u 2.0007 32.6u 2.0007 33u 2.0)
Vstim c0_stim 0 pwl(0 0 88.7u 0 88.702u 1.2)
Vc0t0 c0_trim0 0 0
Vc0t1 c0_trim1 0 0
Vc0t2 c0_trim2 0 0
Vc0t3 c0_trim3 0 0
Vc0t4 c0_trim4 0 1.2
Vc0f0 c0_frac0 0 0
Vc0f1 c0_frac1 0 1.2
Vc0f2 c0_frac2 0 1.2
Vc1t0 c1_trim0 0 1.2
Vc1t1 c1_trim1 0 1.2
Vc1t2 c1_trim2 0 1.2
Vc1t3 c1_trim3 0 1.2
Vc1t4 c1_trim4 0 0
Vc1f0 c1_frac0 0 1.2
Vc1f1 c1_frac1 0 1.2
Vc1f2 c1_frac2 0 0
Vel0 c0_el 0 pwl(0 0 92u 0 92.002u 1.2 112u 1.2 112.002u 0 119u 0 119.002u 1.2 139u 1.2 139.002u 0)
Vel1 c1_el 0 pwl(0 0 142u 0 142.002u 1.2 162u 1.2 162.002u 0 169u 0 169.002u 1.2 189u 1.2 189.002u 0)
Vsnk0 c0_snk4 0 pwl(0 0 18.5u 0 18.502u 1.2 85.5u 1.2 85.502u 0 91.7u 0 91.702u 1.2 112u 1.2 112.002u 0)
Vsnk1 c1_snk4 0 pwl(0 0 20.5u 0 20.502u 1.2 85.5u 1.2 85.502u 0 141.7u 0 141.702u 1.2 162u 1.2 162.002u 0)
I0 0 n0 pwl(0 0 92u 0 92.001u -186u 112u -186u 112.001u 0 119u 0 119.001u 186.2u 139u 186.2u 139.001u 0)
Vsense0 n0 0 0
I1 0 n1 pwl(0 0 142u 0 142.001u -180u 162u -180u 162.001u 0 169u 0 169.001u 179.1u 189u 179.1u 189.001u 0)
Vsense1 n1 0 0
.tran 50n 250u 0 50n
.control
run
set channels = ( 0 1 )
set rails_at = ""
source benches/channels.ctl
.endc
.end
