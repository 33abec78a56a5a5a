iq: quiescent supply current between pulses
* Whole analog circuit with the logic's idle outputs from bench sources
* (EL 0, SH 1, DACs off, CAL 0, RST 1, comparator off). The reference current
* is counted: it comes from VDD in the application.
.include ip/benstim.sp

* supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 pwl(0 0 5u {vddl})
Vss vss 0 0
Vmid vmid 0 pwl(0 0 10u {vdd/2})
Vipin vdd vdd_ip 0
Viref iref_b iref 0
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref_b bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit, idle controls through 500 Ohm
Xdut vdd_ip vddl vss iref vmid elec lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo hi lo hi lo lo cmpo benstim
Rlo lo vss 500
Rhi hi vddl 500
Ccmp cmpo 0 10f

* electrode
Rs elec e1 1k
Cdl e1 vmid 10n
Rct e1 vmid 10Meg

* ngspice's default solver, SPARSE 1.3: with KLU the supply ramp took 25 Newton
* iterations a time step against 4, and the run stalled (doc/failures.md)
.option method=gear reltol=1e-4
.tran 50n 40u

.control
save i(vipin) i(viref)
run
meas tran i_pin avg i(vipin) from=30u to=40u
meas tran i_ref avg i(viref) from=30u to=40u
let iq_ua = (i_pin + i_ref) * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
