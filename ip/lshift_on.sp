* 1.2 V to 3.3 V level shifter that powers up with OUT high (SH and RST)
* With VDDL absent the inverter below has no supply and its output stays
* near VSS, so the lshift latch powers up in its low state as it does
* everywhere else; its outputs are taken crossed, so OUT comes up high and
* the switch it drives closes. With VDDL present OUT follows IN, one lv
* inverter later than lshift.
.subckt lshift_on VDDL VDD VSS IN OUT OUTB

* input inverter, as lshift's own: drives 1 lv and 1 hv gate, about 10 fF
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* the latch and output buffer, outputs crossed
Xls VDDL VDD VSS INB OUTB OUT lshift
.ends
