ripple: 20 us phase-average currents under a square ripple on VDD
* Bias, DACs and switches with the controls from bench sources that follow
* VDD as the level shifters do. The ripple, 10 MHz with 1 ns edges, steps
* VDD by -100 mV and +100 mV around its level; each current is averaged over
* 20 us without and then with it.
.include ip/ndac.sp
.include ip/pdac.sp

* supplies: ripple on from 48 to 72 us (sink) and from 108 us (source)
Vramp vr 0 pwl(0 0 10u {vdd})
* each window's square has its own pulse count, so that no edge outside the
* windows breaks the time step: 240 periods from 48 us, 220 from 108 us
Vsq1 sq1 0 pulse(-0.1 0.1 48u 1n 1n 49n 100n 240)
Vsq2 sq2 0 pulse(-0.1 0.1 108u 1n 1n 49n 100n 220)
Vwin1 win1 0 pwl(0 0 48u 0 48.001u 1 72u 1 72.001u 0)
Vwin2 win2 0 pwl(0 0 108u 0 108.001u 1)
Bdd vdd 0 v = v(vr) + v(win1) * v(sq1) + v(win2) * v(sq2)
Vss vss 0 0
Vmid vmid 0 pwl(0 0 10u {vdd/2})
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* circuit
Xbias vdd vss iref vbn vcn vbp vcp bias_dist
Xsnk vdd vss vbn vcn sn sn sn sn sn cs out ndac
Xsrc vdd vss vbp vcp sp sp sp sp sp vss vss vss vss sp out pdac
Xsw vdd vss out elec vmid caln refn el elb vss vdd vss vdd rs rsb switches
* OUT from the arrays' buses to the switches; the two drawn arrays bring their own
XwOUT out vss cparasitic c=50f
Velec elec 0 pwl(0 0 10u {vdd/2})

* controls at the rippling VDD level through 1 kOhm: sink 12-72 us,
* source with TRM 10000 and CTR from 72 us
Vsnw snw 0 pwl(0 0 12u 0 12.02u 1 72u 1 72.02u 0)
Vspw spw 0 pwl(0 0 72u 0 72.02u 1)
Bsn sns 0 v = v(vdd) * v(snw)
Bsp sps 0 v = v(vdd) * v(spw)
Bhi his 0 v = v(vdd)
Rsn sns sn 1k
Rsp sps sp 1k
Rcs sps cs 1k
Rel his el 1k
Relb vss elb 1k
Rrs his rs 1k
Rrsb vss rsb 1k

* KLU with 1 TOhm from every node to ground (rshunt, 3 pA a node at 3.3 V):
* without rshunt KLU went on past 25 minutes; 20 ns step limit, the edges
* are breakpoints. 5.8 to 7.4 CPU minutes a run with both arrays extracted,
* against 19 to 38 with SPARSE 1.3, a 5 ns step and the square's edges
* through the whole run (doc/failures.md)
.option method=gear reltol=1e-4 klu rshunt=1e12
.tran 5n 130u 0 20n

.control
save i(velec)
run
meas tran snk_quiet avg i(velec) from=25u to=45u
meas tran snk_ripple avg i(velec) from=50u to=70u
meas tran src_quiet avg i(velec) from=85u to=105u
meas tran src_ripple avg i(velec) from=110u to=130u
let shift_snk_pct = abs(snk_ripple / snk_quiet - 1) * 100
let shift_src_pct = abs(src_ripple / src_quiet - 1) * 100
echo "shift_snk_pct = $&shift_snk_pct"
echo "shift_src_pct = $&shift_src_pct"
.endc
.end
