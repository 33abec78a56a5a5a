gm_resistor: a resistor in place of the array
* I = (0.125 V - Vsnk) / 1 kOhm, so -dI/dVsnk / I = 1 / 0.125 V = 8 /V at Vsnk = 0
Vout out 0 0.125
R1 out vsnk 1k
Vsnk vsnk 0 0
.end
