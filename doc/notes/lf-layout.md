# lf: the drawn loop filter

The filter is drawn by `layout/lf.tcl` in Magic (`make build/layout/lf.gds`) and signed off alone by
`signoff/lf.toml`: DRC in the kit's deck, LVS against analog/lvs/lf.spice, capacitance-only
extraction and the rows lf_zero, lf_hold and lf_area at tt, ss_hot and ff_cold.

## Floorplan

The layout is 268.4 um by 400.4 um (107,467 um² against the budget of 108,000 um²). Its MIM array
is 13 columns by 19 rows of 20 x 20 um units at a 20.6 um pitch on one Metal5 sheet, which is vdd
and the bottom plate of every unit. C2 (12 units) fills the bottom row, and C1 (232 units) the rows
above it. Column 12 of the bottom row is left empty as the corridor by which vc1 comes down on
TopMetal1, and rows 1 and 2 of that column are empty too. Each capacitor's top plates are joined by
one TopMetal1 sheet. C1's first row has its Vmim inset by 1.05 um on the side facing C2, so that the
two sheets stay 1.85 um apart (TopMetal1 space 1.64 um, MIM.e 0.6 um). Above the bottom edge of the
Metal5 sheet there is nothing but Metal5, MIM and TopMetal1, so the array can be placed over other
circuitry.

The devices lie in a strip 8.4 um high along the bottom edge, from x = 146 um to 252 um:

| from the left | devices |
|---|---|
| footer | substrate tap, MLF (4 fingers of 4 um) |
| ladder | RL1, RL2, RL3 and RL4 as straight rppd laid horizontally, joined head to head on Metal2 |
| hold switch | well tap, MHP and MIP in one well, MIN, MHN, substrate tap |
| filter | the vctrl stack up to C2, RZ, the vc1 stack up to the corridor |

Sources, drains and resistor heads drop on Metal2 to four Metal3 tracks (vss, vdd, vpre, vctrl)
under the devices. Every port leaves on a Metal4 stub at the bottom edge. vctrl leaves straight below
its stack to C2, at x = 230.6 um. vdd also joins the sheet through a Metal5 tab, whose Via4 is kept
0.81 um from the MIM (MIM.i), so a macro can strap vdd on Metal5 anywhere over the array.

## Results

From `signoff run signoff/lf.toml` (SIGNOFF PASS). The schematic's zero comes from the same deck on
the schematic (`signoff sim signoff/lf.toml lf --schematic --corner X`) and is given to the deck as
the corner's parameter fz_schematic_khz.

| corner | zero, schematic (kHz) | zero, extraction (kHz) | error (%) | hold from vwlo (mV) | hold from vwhi (mV) |
|---|---|---|---|---|---|
| tt | 587.86 | 586.41 | 0.25 | 0.021 | 0.039 |
| ss_hot | 477.79 | 476.72 | 0.22 | 0.146 | 0.180 |
| ff_cold | 729.97 | 727.97 | 0.27 | 0.012 | 0.002 |

The deck takes the zero from the real part of the admittance at vctrl at 150 kHz and 1.5 MHz, which
C2 and the wiring to vdd do not change. The extraction holds 1200 fF of wiring. The zero falls by
about 0.25 % because C1's wiring adds to it.

## Minimum Metal2 area

Seen: the first drawing failed DRC on M2.d (Metal2 area at least 0.144 um²) at two places, MIN's
drain column at (225.95, 3.43) and the Metal2 pad of MHP's gate at (221.715, 6.0).

Cause: MIN's 0.5 um finger gives a drain column of 0.2 x 0.44 um, and a gate's via1 pad was drawn at
0.3 x 0.3 um. Neither reaches the minimum area with its via2.

Fix: MIN's drain column is lengthened downwards to 2.85 um, and every gate pad is 0.4 x 0.4 um.
