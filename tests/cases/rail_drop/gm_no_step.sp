gm_no_step: the array's VSS has no source to step
Vout out 0 0.125
R1 out vss 1k
Vss vss 0 0
.end
