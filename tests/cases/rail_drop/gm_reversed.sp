gm_reversed: current that rises with the array's VSS
* I = (Vsnk + 0.125 V) / 1 kOhm drawn out of Vout's node: -8 /V
Vout out 0 0
R1 out mid 1k
Emirror mid 0 vsnk 0 -1
Vbase base 0 0.125
Vsnk vsnk base 0
.end
