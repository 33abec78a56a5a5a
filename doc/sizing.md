# Sizing of the unit devices

Every mirror in benstim is built from one sink finger and one source finger,
each carrying the finger current I = 1.5 uA at full scale. A DAC unit is four
fingers and a trim cell is one. The cascode in series with each finger is a
separate device that is not part of any ratio, so it is sized for voltage
alone.

## The three inequalities

With the length L fixed, square law gives, for a finger of width W:

| bound | square law | as an inequality on W |
|---|---|---|
| VDSsat ceiling | VDSsat = sqrt(2 I L / (k' W)) <= V_max | W >= 2 I L / (k' V_max^2) |
| gm floor | gm = sqrt(2 k' (W/L) I) >= gm_min | W >= gm_min^2 L / (2 k' I) |
| matching | sigma_I / I = (gm/Id) A_vt / sqrt(W L), gm/Id = 2 / Vov | sigma_I / I = A_vt sqrt(2 k' / I) / L |

The matching line is worth a second look. In square law the width drops out
of the mismatch of a current mirror at fixed current: a wider finger has more
area but a smaller overdrive, and the two cancel. Matching therefore sets the
length, and the two other bounds then set the width, on a 0.5 um grid.

## Numbers

k' is read from the kit's models through the unit bench (`benches/unit.sp`),
which takes gm/Id of each finger at 1.5 uA and converts it with
Vov = 2 / (gm/Id) and k' = 2 I L / (W Vov^2). A_vt is the kit's mismatch
figure: 7 mV um for sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos.

| quantity | sink finger | source finger |
|---|---|---|
| k' at tt (effective, at the working point) | 69 uA/V^2 | 24 uA/V^2 |
| finger mismatch budget | 2.2% | 2.2% |
| L from matching: A_vt sqrt(2 k'/I) / 2.2% | >= 3.1 um, taken 4 um | >= 1.15 um, taken 2 um |
| V_max: the stack floor 1.3 VDSsat + cascode 0.15 V + switch 0.05 V <= 0.55 V | 0.27 V | 0.27 V |
| W from the VDSsat ceiling | >= 2.4 um | >= 3.5 um |
| chosen finger | 3 um / 4 um (W L = 12 um^2) | 4 um / 2 um (W L = 8 um^2) |
| predicted finger mismatch | 1.7% (unit of 4: 0.85%) | 1.3% (unit of 4: 0.63%) |

The gm floor does not bind on the mirror fingers, because the cascode shields
them. It binds on the cascodes through the output resistance: a full-scale
output of 124 fingers needs 2 MOhm, so each finger needs
gm_c r_o,c r_o,m >= 248 MOhm. With r_o,m = 22 MOhm (45 nS at 1.5 uA) and
r_o,c = 4 MOhm (L = 1 um), gm_c >= 2.7 uS, against 27 uS at gm/Id = 18. The
cascodes are therefore set by their own VDSsat ceiling of 0.15 V, which a
6 um / 1 um sink cascode and an 8 um / 1 um source cascode meet with margin.

## Square law against ngspice

| corner | gm/Id sink (1/V) | VDSsat sink, ngspice (V) | gm/Id source (1/V) | VDSsat source, ngspice (V) | sigma sink | sigma source |
|---|---|---|---|---|---|---|
| tt | 8.33 | 0.206 | 7.94 | 0.187 | 1.68% | 1.26% |
| ss_cold | 8.52 | 0.199 | 8.25 | 0.177 | 1.72% | 1.31% |
| ff_hot | 7.66 | 0.226 | 7.17 | 0.210 | 1.55% | 1.14% |

The sigma columns use ngspice's gm/Id with the kit's A_vt, so they include the
departure from square law near moderate inversion. The square-law overdrive
2/(gm/Id) (0.24 V sink, 0.25 V source at tt) is larger than the model's own
VDSsat (0.21 V and 0.19 V), as expected in moderate inversion, so the floor is
set against the model's VDSsat, not against the square-law figure. Source:
`signoff sim signoff/benstim.toml unit --schematic --corner <corner>` at commit
17e60f5.

## Level devices

The cascode rails come from diode-connected level devices of the cascode's
own type, narrower than the cascode and at four times its current (6 uA), so
their extra VGS tracks both the threshold and VDSsat (DR2). The widths were
set by sweeping them in the bias bench: 0.65 um / 1 um for VCN and 2 um / 1 um
for VCP. The resulting floors, from `benches/bias.sp`:

| corner | sink floor / VDSsat | source floor / VDSsat |
|---|---|---|
| tt | 1.33 | 1.36 |
| ss_cold | 1.28 | 1.38 |
| ff_hot | 1.42 | 1.33 |

Source: `signoff sim signoff/benstim.toml bias --schematic --corner <corner>`
at commit 17e60f5.
