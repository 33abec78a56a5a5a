* the far branch's value as an expression that the deck can't read
.subckt pair_case VSSS VSSF
XRVSSF VSSS VSSF Rparasitic r={rbranch}
.ends pair_case
