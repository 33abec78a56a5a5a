* whole-circuit harness: ramped supplies, reference, the IP and its logic in d_cosim
.include benches/supplies.inc
.include ip/benstim.sp

* circuit
Xdut vdd vddl vss iref vmid elec snk0 snk1 snk2 snk3 snk4 src0 src1 src2 src3 src4
+ trm0 trm1 trm2 trm3 trm4 ctr el sh cal rst cmpclk cmpen cmpo benstim

* stim and amplitude 31, through 1 kOhm
Rstim stims stim 1k
Ramp vddl ampin 1k
Cstim stim 0 10f
Ccmp cmpo 0 10f

* logic
.include benches/cosim1.inc
