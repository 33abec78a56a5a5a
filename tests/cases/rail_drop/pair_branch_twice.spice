* the far branch written twice
.subckt pair_case VSSS VSSF
XRVSSF VSSS VSSF Rparasitic r=10
XRVSSF VSSS VSSF Rparasitic r=12
.ends pair_case
