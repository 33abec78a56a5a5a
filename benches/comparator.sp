comparator: decisions at the rails, offset, delay, off current
.option method=gear reltol=1e-4
.param vofs=0

* supplies from 0, comparator supply through an ammeter
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 pwl(0 0 10u {vddl})
Vss vss 0 0
Viq vdd vddc 0

* vbp from a four-finger diode at 6 uA
Ibp vbp 0 pwl(0 0 10u 6u)
XMB1 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMB2 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMB3 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMB4 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Cbp vbp vdd 2p

* inputs: 10 kOhm and 2 pF, as the calibration nodes
* decision n has CLK high from 11u + n*2.5u for 1 us; INP steps 1.3 us before
*   n = 0, 1  EN low, INP at vdd
*   n = 2     offset trial at vdd/2 + vofs
*   n = 3..14 a prime at the opposite rail, then a test:
*             0, 0.3, vdd/2 - 25m, vdd/2 + 25m, vdd - 0.3, vdd
Vinp sinp 0 pwl(0 0 10.2u 0 10.21u {vdd}
+ 14.7u {vdd} 14.71u {vdd/2+vofs}
+ 17.2u {vdd/2+vofs} 17.21u {vdd} 19.7u {vdd} 19.71u 0
+ 22.2u 0 22.21u {vdd} 24.7u {vdd} 24.71u 0.3
+ 27.2u 0.3 27.21u {vdd} 29.7u {vdd} 29.71u {vdd/2-25m}
+ 32.2u {vdd/2-25m} 32.21u 0 34.7u 0 34.71u {vdd/2+25m}
+ 37.2u {vdd/2+25m} 37.21u 0 39.7u 0 39.71u {vdd-0.3}
+ 42.2u {vdd-0.3} 42.21u 0 44.7u 0 44.71u {vdd})
Rinp sinp inp 10k
Cinp inp 0 2p
Vinn sinn 0 pwl(0 0 10u {vdd/2})
Rinn sinn inn 10k
Cinn inn 0 2p

* clock and enable, as from the level shifters
* The clock is written out edge by edge: ngspice's pulse source puts two
* breakpoints about 1e-20 s apart at some period starts, and runs stopped
* there with the time step too small (one mismatch seed in 20 at tt)
Vclk sclk 0 pwl(0 0 11u 0 11.002u {vdd} 12.002u {vdd} 12.004u 0 13.5u 0 13.502u {vdd}
+ 14.502u {vdd} 14.504u 0 16u 0 16.002u {vdd} 17.002u {vdd} 17.004u 0 18.5u 0 18.502u
+ {vdd} 19.502u {vdd} 19.504u 0 21u 0 21.002u {vdd} 22.002u {vdd} 22.004u 0 23.5u 0
+ 23.502u {vdd} 24.502u {vdd} 24.504u 0 26u 0 26.002u {vdd} 27.002u {vdd} 27.004u 0 28.5u
+ 0 28.502u {vdd} 29.502u {vdd} 29.504u 0 31u 0 31.002u {vdd} 32.002u {vdd} 32.004u 0
+ 33.5u 0 33.502u {vdd} 34.502u {vdd} 34.504u 0 36u 0 36.002u {vdd} 37.002u {vdd} 37.004u
+ 0 38.5u 0 38.502u {vdd} 39.502u {vdd} 39.504u 0 41u 0 41.002u {vdd} 42.002u {vdd}
+ 42.004u 0 43.5u 0 43.502u {vdd} 44.502u {vdd} 44.504u 0 46u 0 46.002u {vdd} 47.002u
+ {vdd} 47.004u 0)
Rclk sclk clk 2k
Ven sen 0 pwl(0 0 14.6u 0 14.602u {vdd})
Ren sen en 2k

Xcmp vddc vss vbp inp inn clk en cout comparator
Xls vdd vddl vss cout lout lshift_dn
Cl lout 0 10f

.control
save v(vdd) v(vddl) v(inp) v(clk) v(cout) v(lout) i(viq) i(vddl)
tran 10n 47.2u
meas tran vddv find v(vdd) at=12u > /dev/null
meas tran vddlv find v(vddl) at=12u > /dev/null
let half = vddv/2
let halfl = vddlv/2

* off state: current, and OUT with CLK firing
meas tran iqa avg i(viq) from=12.1u to=13.4u > /dev/null
let iq_off_ua = iqa*1e6
meas tran iqs avg i(vddl) from=12.1u to=13.4u > /dev/null
let iq_shift_ua = -iqs*1e6
meas tran off0 find v(lout) at=11.99u > /dev/null
meas tran off1 find v(lout) at=14.49u > /dev/null
let off_errors = (off0 gt halfl) + (off1 gt halfl)

* tests, read at the end of each CLK-high cycle
meas tran o1 find v(lout) at=21.99u > /dev/null
meas tran o2 find v(lout) at=26.99u > /dev/null
meas tran o3 find v(lout) at=31.99u > /dev/null
meas tran o4 find v(lout) at=36.99u > /dev/null
meas tran o5 find v(lout) at=41.99u > /dev/null
meas tran o6 find v(lout) at=46.99u > /dev/null
let rail_errors = (o1 gt halfl) + (o2 gt halfl) + (o3 gt halfl) + (o4 lt halfl) + (o5 lt halfl) + (o6 lt halfl)

* delay of each test, each one a change of OUT after its prime
meas tran d1 trig v(clk) val=$&half rise=1 td=20.9u targ v(lout) val=$&halfl cross=1 td=20.9u > /dev/null
meas tran d2 trig v(clk) val=$&half rise=1 td=25.9u targ v(lout) val=$&halfl cross=1 td=25.9u > /dev/null
meas tran d3 trig v(clk) val=$&half rise=1 td=30.9u targ v(lout) val=$&halfl cross=1 td=30.9u > /dev/null
meas tran d4 trig v(clk) val=$&half rise=1 td=35.9u targ v(lout) val=$&halfl cross=1 td=35.9u > /dev/null
meas tran d5 trig v(clk) val=$&half rise=1 td=40.9u targ v(lout) val=$&halfl cross=1 td=40.9u > /dev/null
meas tran d6 trig v(clk) val=$&half rise=1 td=45.9u targ v(lout) val=$&halfl cross=1 td=45.9u > /dev/null
let d12 = (d1+d2+abs(d1-d2))/2
let dl = (d12+d3+abs(d12-d3))/2
let d45 = (d4+d5+abs(d4-d5))/2
let dh = (d45+d6+abs(d45-d6))/2
let delay_ns = 1e9*(dl+dh+abs(dl-dh))/2
let delay_low_ns = 1e9*dl
let delay_high_ns = 1e9*dh

* lshift_dn alone, on the vdd/2 - 25m and vdd/2 + 25m tests
meas tran s3 trig v(cout) val=$&half fall=1 td=30.9u targ v(lout) val=$&halfl fall=1 td=30.9u > /dev/null
meas tran s4 trig v(cout) val=$&half rise=1 td=35.9u targ v(lout) val=$&halfl rise=1 td=35.9u > /dev/null
let shift_delay_ns = 1e9*(s3+s4+abs(s3-s4))/2

* kickback on INP over the vdd/2 + 25m test, both clock edges
meas tran kb0 find v(inp) at=35.99u > /dev/null
meas tran kbmax max v(inp) from=35.99u to=37.19u > /dev/null
meas tran kbmin min v(inp) from=35.99u to=37.19u > /dev/null
let kbup = kbmax-kb0
let kbdown = kb0-kbmin
let kickback_mv = 1e3*(kbup+kbdown+abs(kbup-kbdown))/2

echo "rail_errors = $&rail_errors"
echo "delay_ns = $&delay_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "shift_delay_ns = $&shift_delay_ns"
echo "iq_off_ua = $&iq_off_ua"
echo "iq_shift_ua = $&iq_shift_ua"
echo "off_errors = $&off_errors"
echo "kickback_mv = $&kickback_mv"

* offset: bisection of the decision at n = 2 on vofs
* eleven passes over +-100 mV, 0.1 mV; each pass a new run from the supply ramp
set hl = $&halfl
set lo = -0.1
set hi = 0.1
repeat 11
  let mid = ($lo+$hi)/2
  set mv = $&mid
  alterparam vofs = $mv
  reset
  save v(lout)
  tran 10n 17.1u
  meas tran ob find v(lout) at=16.99u > /dev/null
  if ob gt $hl
    set hi = $mv
  else
    set lo = $mv
  end
end
let offset_mv = 1e3*($lo+$hi)/2
echo "offset_mv = $&offset_mv"
.endc
.end
