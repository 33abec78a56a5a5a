* two channels' VSS branches from the star, as in a channel pair
.subckt pair_case VSSS VSSN VSSF
XRVSSN VSSS VSSN Rparasitic r=3        $ near channel
XRVSSF VSSS VSSF Rparasitic r = 10     $ far channel
.ends pair_case
