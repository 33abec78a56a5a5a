sink_array: DNL and INL of the sink array alone, at DC
* The centring cell is off and the DAC code steps from 0 to 31: each N line
* is at VCN for a one and at VSS for a zero. OUT is held at VDD/2 by Vout,
* the ammeter. Both figures are endpoint-fitted, in LSB of (I31 - I0) / 31.

Vdd vdd 0 {vdd}

* reference current: 6 uA out of a bench pmos diode; its copies have a real compliance
Iref0 pref 0 6u
* long fingers: the copies work at other drain voltages
XMP0 pref pref vdd vdd sg13_hv_pmos w=24u l=8u ng=4
XMP1 vbn pref vdd vdd sg13_hv_pmos w=24u l=8u ng=4
XMP2 vcn pref vdd vdd sg13_hv_pmos w=24u l=8u ng=4

* nmos reference: 4 array fingers at 1.5 uA each, cascoded, diode at VBN
XMNR nr vbn 0 0 sg13_hv_nmos w=12u l=4u ng=4
XMNRC vbn vcn nr 0 sg13_hv_nmos w=24u l=1u ng=4
* vcn level: the bias block's level device
XMNL vcn vcn 0 0 sg13_hv_nmos w=0.65u l=1u ng=1

* array under test, centring cell off
Xarray 0 vbn n0 n1 n2 n3 n4 0 out ndac_array
Vout out 0 {vdd/2}

* cascode-gate lines from the code: bit k = floor(c / 2^k) - 2 floor(c / 2^(k+1))
Vcode code 0 0
Bn0 n0 0 v = v(vcn) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bn1 n1 0 v = v(vcn) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bn2 n2 0 v = v(vcn) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bn3 n3 0 v = v(vcn) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bn4 n4 0 v = v(vcn) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

.control
save i(vout) v(vbn) v(vcn)
dc Vcode 0 31 1

* the sink draws current out of Vout's positive node
let isnk = -i(vout)
if length(isnk) ne 32
  echo "sink_array: the sweep did not give 32 points"
  quit 1
end
let lsb = (isnk[31] - isnk[0]) / 31
* a dead or reversed array has no LSB to measure in; so has a nan
if lsb gt 0
else
  echo "sink_array: full scale is not above code 0"
  quit 1
end
let code = vector(32)
let inl = (isnk - isnk[0]) / lsb - code
let dnl = (isnk[1,31] - isnk[0,30]) / lsb - 1

* worst |DNL| at the step into its code, worst |INL| at its code
let dnl_lsb = 0
let dnl_code = 0
let inl_lsb = 0
let inl_code = 0
let k = 1
while k < 32
  if abs(dnl[k - 1]) > dnl_lsb
    let dnl_lsb = abs(dnl[k - 1])
    let dnl_code = k
  end
  if abs(inl[k]) > inl_lsb
    let inl_lsb = abs(inl[k])
    let inl_code = k
  end
  let k = k + 1
end
let dnl_15_16_lsb = dnl[15]
let full_scale_ua = isnk[31] * 1e6
let lsb_ua = lsb * 1e6
let vbn_v = v(vbn)[0]
let vcn_v = v(vcn)[0]

echo "dnl_lsb = $&dnl_lsb"
echo "dnl_code = $&dnl_code"
echo "inl_lsb = $&inl_lsb"
echo "inl_code = $&inl_code"
echo "dnl_15_16_lsb = $&dnl_15_16_lsb"
echo "full_scale_ua = $&full_scale_ua"
echo "lsb_ua = $&lsb_ua"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
.endc
.end
