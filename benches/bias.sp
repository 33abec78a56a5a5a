bias: rails and mirror floors against VDSsat
* One sink and one source finger pair at mid-rail, as in the DACs; the floor
* is the mirror's VDS, set by the cascode rail's level device (DR2).
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
Xb vdd vss iref vbn vcn vbp vcp bias_dist

* finger pairs
XMN1 nm vbn vss vss sg13_hv_nmos w=3u l=4u ng=1
XMN2 mid vcn nm vss sg13_hv_nmos w=6u l=1u ng=1
XMP1 pm vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMP2 mid vcp pm vdd sg13_hv_pmos w=8u l=1u ng=1
Vmid mid 0 pwl(0 0 10u {vdd/2})

.option method=gear reltol=1e-4
.tran 0.1u 40u

.control
save v(vbn) v(vcn) v(vbp) v(vcp) v(nm) v(pm) v(vdd) @n.xmn1.nsg13_hv_nmos[vdss] @n.xmp1.nsg13_hv_pmos[vdss] @n.xmn2.nsg13_hv_nmos[vdss] @n.xmp2.nsg13_hv_pmos[vdss]
run
let sbp = v(vdd) - v(vbp)
let scp = v(vdd) - v(vcp)
let spm = v(vdd) - v(pm)
meas tran vbn find v(vbn) at=39u
meas tran vcn find v(vcn) at=39u
meas tran vsg_bp find sbp at=39u
meas tran vsg_cp find scp at=39u
meas tran floor_n find v(nm) at=39u
meas tran floor_p find spm at=39u
meas tran vdsat_n find @n.xmn1.nsg13_hv_nmos[vdss] at=39u
meas tran vdsat_p find @n.xmp1.nsg13_hv_pmos[vdss] at=39u
meas tran vdsat_casc_n find @n.xmn2.nsg13_hv_nmos[vdss] at=39u
meas tran vdsat_casc_p find @n.xmp2.nsg13_hv_pmos[vdss] at=39u
let floor_ratio_n = floor_n / vdsat_n
let floor_ratio_p = floor_p / vdsat_p
echo "floor_ratio_n = $&floor_ratio_n"
echo "floor_ratio_p = $&floor_ratio_p"
.endc
.end
