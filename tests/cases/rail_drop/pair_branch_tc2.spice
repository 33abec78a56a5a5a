* the far branch with a second-order coefficient that the deck does not apply
.subckt pair_case VSSS VSSF
XRVSSF VSSS VSSF Rparasitic r=10 tc2=1e-6
.ends pair_case
