rail_drop_gm: the whole sink at full scale, its VSS apart from the star
* benches/rail_drop.py adds the corner's models and the extracted array, and
* steps Vsnk 1 mV either side of the star: what the array loses per volt of
* its own source's rise, over its current, is the gm/I that turns a rail
* drop into a current error. bias_dist keeps its references at the star.
.include ip/bias_dist.sp

Vdd vdd 0 {vdd}

* reference current
Iref0 bref 0 6u
XMB1 bref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMB2 iref bref vdd vdd sg13_hv_pmos w=40u l=4u ng=4
Xbias vdd 0 iref vbn vcn vbp vcp bias_dist

* array in the search state
* Every cascode gate at VCN: the 124 DAC fingers and the centring cell.
Xarray vsnk vbn vcn vcn vcn vcn vcn vcn out ndac_array
Vsnk vsnk 0 0
Vout out 0 {vdd/2}
.end
