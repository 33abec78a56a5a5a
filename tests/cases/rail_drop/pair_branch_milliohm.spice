* the far branch written with a suffix and over two lines
.subckt pair_case VSSS VSSF
XRVSSF VSSS VSSF Rparasitic
+ r=10000m
.ends pair_case
