gm_dead: an array that draws nothing
Vout out 0 0
R1 out vsnk 1k
Vsnk vsnk 0 0
.end
