* only the near channel's branch
.subckt pair_case VSSS VSSN
XRVSSN VSSS VSSN Rparasitic r=3
.ends pair_case
