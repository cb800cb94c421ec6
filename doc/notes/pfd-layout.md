# pfd: the drawn reset pulse ran long and the two paths' widths apart

Seen: on the first extraction of layout/pfd.tcl, with the up path's devices and cells on the left
of each row and the dn path's on the right, benches/drawn/pfd.sp gave up 288 ps and dn 382 ps at
tt (94 ps apart), against 218 ps and 209 ps on the schematic. With the dn path mirrored about the
reset cells, up was 414 ps and dn 276 ps. Track pitches of 0.8 um and 1.0 um in place of 0.6 um
moved neither by more than 15 ps. Once the paths matched (below), the pulse was 358 ps (up) and
341 ps (dn) at ss_hot, against the row's 300 ps.

Cause: the width is the time from the flops' set to rstb's fall, plus the difference between the
output gates' fall and rise delays. Both paths run through kit cells of size 1 into 10 to 16 fF of
drawn wiring on nu, ut, nd and dt, and a path whose nets run beside the other side's switching nets
(dr beside dt, fua beside nu) is slowed on one edge only. The reset loop itself gained about 6 fF on
dr and 9 to 13 fF on qu, qd, rstb and rst, which lengthened the pulse by about 85 ps at ss_hot.

Fix: the up and dn devices stand in pairs in every row and in the kit cell row, so both paths
see the same wiring, and the inverters to upb and dnb stand in the opposite order (dn's first),
which was the best of the pair orders tried. The reset capacitor MC went from 1 x 1 um to
0.74 x 0.34 um in the schematic, since the drawing could not remove 60 ps of reset-loop wiring.
Extraction: up and dn 221 and 220 ps (tt), 274 and 280 ps (ss_hot), 169 and 169 ps (ff_cold), at
most 6 ps apart. The bare schematic now gives 111 to 206 ps, so the loop must simulate the pfd from
its extraction.

Two faults of the drawing on the way: a cell pin at x = 0.4675 um put its Via2 box off the 5 nm
grid, Magic cut no via and LVS found xiua's input open (pins now on the grid), and short tracks
broke M3.d (a track is now at least 0.6 um long). At a 5 ps step ceiling the bench's transient
stopped with a time step too small, on the schematic too, so it keeps 40 ps.
