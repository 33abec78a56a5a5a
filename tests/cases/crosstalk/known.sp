crosstalk stand-in: the crosstalk deck's figures on waveforms of known charge and rail excursions
* Cathodic phase -200 uA for 20 us (-4 nC), anodic +202 uA (+4.04 nC):
* charge error 1%. With kick = 1: -10 uA for 2 us after the sink-on edge
* and +10 uA for 1 us after the sink-off edge (cathodic -4.01 nC, +0.25%;
* the on edge alone +0.5%), +20 uA for 1 us after the source-on edge
* (anodic 4.06 nC, +0.495%, all of it in the on window); charge error
* 0.05 / 4.01 = 1.2469%. Each rail bumps at each kick's on and off edges,
* one way more than the other, as in the table below (mV).
*   rail  cathodic kick (on, off)  anodic kick (on, off)
*   vbn   +16, -20  (-20)          +3, -1    (+3)
*   vcn   -100, +30 (-100)         -30, +7   (-30)
*   vbp   +10, -5   (+10)          -12, +15  (+15)
*   vcp   -20, +25  (+25)          +150, -50 (+150)
.param tdump=40.502u
.param tedge=2n
.func at(k) {tdump + k * 1u}
.param tstop={at(51)}
.param kick=0
.param kick_cycles=5
.param kick_cat=12
.param kick_an=39
.csparam tdump_cs={at(0)}
.csparam kick_cat_cs={kick_cat}
.csparam kick_an_cs={kick_an}
.csparam kick_cycles_cs={kick_cycles}

Vddl vddl 0 1.2
Vel c0_el 0 pwl(0 0 {at(2)} 0 {at(2) + tedge} 1.2 {at(22)} 1.2 {at(22) + tedge} 0
+ {at(29)} 0 {at(29) + tedge} 1.2 {at(49)} 1.2 {at(49) + tedge} 0)

* electrode current, i(vsense0) positive into the electrode
Vsense0 c0_elec 0 0
Icat 0 c0_elec pwl(0 0 {at(2)} 0 {at(2) + tedge} -200u {at(22)} -200u {at(22) + tedge} 0)
Ian 0 c0_elec pwl(0 0 {at(29)} 0 {at(29) + tedge} 202u {at(49)} 202u {at(49) + tedge} 0)
Ikick1 0 c0_elec pwl(0 0 {at(12)} 0 {at(12) + tedge} {-10u * kick} {at(14)} {-10u * kick} {at(14) + tedge} 0)
Ikick2 0 c0_elec pwl(0 0 {at(17)} 0 {at(17) + tedge} {10u * kick} {at(18)} {10u * kick} {at(18) + tedge} 0)
Ikick3 0 c0_elec pwl(0 0 {at(39)} 0 {at(39) + tedge} {20u * kick} {at(40)} {20u * kick} {at(40) + tedge} 0)

* rails, each a level with one triangle at each kick edge
.subckt rails ref
Vbn vbnf ref pwl(0 0.8 {at(12)} 0.8 {at(12) + 50n} {0.8 + 16m * kick} {at(12) + 100n} 0.8
+ {at(17)} 0.8 {at(17) + 50n} {0.8 - 20m * kick} {at(17) + 100n} 0.8
+ {at(39)} 0.8 {at(39) + 50n} {0.8 + 3m * kick} {at(39) + 100n} 0.8
+ {at(44)} 0.8 {at(44) + 50n} {0.8 - 1m * kick} {at(44) + 100n} 0.8)
Vcn vcnf ref pwl(0 1.0 {at(12)} 1.0 {at(12) + 50n} {1.0 - 100m * kick} {at(12) + 100n} 1.0
+ {at(17)} 1.0 {at(17) + 50n} {1.0 + 30m * kick} {at(17) + 100n} 1.0
+ {at(39)} 1.0 {at(39) + 50n} {1.0 - 30m * kick} {at(39) + 100n} 1.0
+ {at(44)} 1.0 {at(44) + 50n} {1.0 + 7m * kick} {at(44) + 100n} 1.0)
Vbp vbpf ref pwl(0 2.2 {at(12)} 2.2 {at(12) + 50n} {2.2 + 10m * kick} {at(12) + 100n} 2.2
+ {at(17)} 2.2 {at(17) + 50n} {2.2 - 5m * kick} {at(17) + 100n} 2.2
+ {at(39)} 2.2 {at(39) + 50n} {2.2 - 12m * kick} {at(39) + 100n} 2.2
+ {at(44)} 2.2 {at(44) + 50n} {2.2 + 15m * kick} {at(44) + 100n} 2.2)
Vcp vcpf ref pwl(0 2.4 {at(12)} 2.4 {at(12) + 50n} {2.4 - 20m * kick} {at(12) + 100n} 2.4
+ {at(17)} 2.4 {at(17) + 50n} {2.4 + 25m * kick} {at(17) + 100n} 2.4
+ {at(39)} 2.4 {at(39) + 50n} {2.4 + 150m * kick} {at(39) + 100n} 2.4
+ {at(44)} 2.4 {at(44) + 50n} {2.4 - 50m * kick} {at(44) + 100n} 2.4)
.ends rails
Xleft 0 rails

.tran 20n {tstop} 0 50n

.include benches/crosstalk.ctl
.end
