* the far branch as a poly resistor, not the kit's Rparasitic
.subckt pair_case VSSS VSSF SUB
XRVSSF VSSS VSSF SUB rppd w=2u l=10u
.ends pair_case
