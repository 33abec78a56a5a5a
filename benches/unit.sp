unit: operating point of the sink and source unit fingers at 1.5 uA
* Diode-connected fingers fed from ideal bench currents after a supply ramp;
* gm/Id and VDSsat are the figures the sizing method uses.
Vdd vdd 0 pwl(0 0 5u {vdd})
In vdd dn pwl(0 0 5u 1.5u)
Ip dp 0 pwl(0 0 5u 1.5u)
XMN dn dn 0 0 sg13_hv_nmos w=3u l=4u ng=1
XMP dp dp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMNC dc dc 0 0 sg13_hv_nmos w=6u l=1u ng=1
XMPC pc pc vdd vdd sg13_hv_pmos w=8u l=1u ng=1
Inc vdd dc pwl(0 0 5u 1.5u)
Ipc pc 0 pwl(0 0 5u 1.5u)
.tran 0.1u 10u
.control
save v(dn) v(dp) v(vdd) @n.xmn.nsg13_hv_nmos[gm] @n.xmp.nsg13_hv_pmos[gm] @n.xmn.nsg13_hv_nmos[vdss] @n.xmp.nsg13_hv_pmos[vdss] @n.xmnc.nsg13_hv_nmos[vdss] @n.xmpc.nsg13_hv_pmos[vdss]
run
meas tran gm_n find @n.xmn.nsg13_hv_nmos[gm] at=9.9u
meas tran gm_p find @n.xmp.nsg13_hv_pmos[gm] at=9.9u
meas tran unit_vdsat_n find @n.xmn.nsg13_hv_nmos[vdss] at=9.9u
meas tran unit_vdsat_p find @n.xmp.nsg13_hv_pmos[vdss] at=9.9u
meas tran casc_vdsat_n find @n.xmnc.nsg13_hv_nmos[vdss] at=9.9u
meas tran casc_vdsat_p find @n.xmpc.nsg13_hv_pmos[vdss] at=9.9u
let gmid_n = gm_n / 1.5u
let gmid_p = gm_p / 1.5u
* square law: Vov = 2 / (gm/Id), k' = 2 I L / (W Vov^2)
let kp_n_ua = 2 * 1.5u * 4 / (3 * (2 / gmid_n)^2) * 1e6
let kp_p_ua = 2 * 1.5u * 2 / (4 * (2 / gmid_p)^2) * 1e6
* finger mismatch from the kit's Avt: sigma_I / I = (gm/Id) Avt / sqrt(W L)
let sigma_n_pct = gmid_n * 7m / sqrt(12) * 100
let sigma_p_pct = gmid_p * 4.5m / sqrt(8) * 100
echo "gmid_n = $&gmid_n"
echo "gmid_p = $&gmid_p"
echo "kp_n_ua = $&kp_n_ua"
echo "kp_p_ua = $&kp_p_ua"
echo "sigma_n_pct = $&sigma_n_pct"
echo "sigma_p_pct = $&sigma_p_pct"
.endc
.end
