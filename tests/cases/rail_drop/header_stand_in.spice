* a corner's header without the kit: temperature and supply only
.temp 27
.param vdd=3.3
