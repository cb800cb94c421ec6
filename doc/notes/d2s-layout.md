# d2s layout: rhigh drawn as rppd, bent-resistor length, a narrow keeper, and the converter on the extraction

## rhigh came out as rppd

Seen: the first LVS of `layout/d2s.tcl` found three rppd in the layout and three rhigh in the
schematic.

Cause: Magic writes rhigh with pSD and salicide block but without nSD (7/0), so the GDS holds an
rppd. Its GDS for rhigh and rppd is the same, so a step after Magic cannot tell them apart, and
`layout/extblock.py` adds only EXTBlock.

Fix: the script writes a small GDS of one nSD box for each segment length (equal to the segment's
pSD, as in the kit's own rhigh cell), reads it back read-only and places one over every rhigh
segment. LVS then finds rhigh, and the kit's DRC deck passes (rule Rhi.c checked the box's size).

## Bent resistor length

Seen: with XR1 and XR2 drawn as four straight 10 um segments in series, LVS reported L = 40 um in
the layout against 43.54 um in the schematic.

Cause: the schematic's b = 3 gives the model's length (b + 1)·l plus about 1.18 um for each bend,
and the straight segments joined by Metal2 have no bends.

Fix: each segment is 10.89 um long (43.56 um in all), so LVS matches and the extracted resistor
simulates within 0.1 % of the schematic's. XRD (150 um, b = 0) is 12 segments of 12.5 um.

## The 0.22 um keeper

Seen: M1.b (0.18 um) failed on the long keepers MR12 and MS12 (0.22/0.5 um).

Cause: under 0.3 um the generator's gate strap comes 0.145 um from the contacts' Metal1.

Fix: such a device is generated without its top strap, and its gate gets a poly extension and
contact 0.64 um above the diffusion.

## The converter does not toggle on the extraction (open)

Seen: ck and ckd stay static in the duty bench at all three corners on the extraction, while the
schematic gives ck 54.5 / 52.9 / 55.3 % at tt / ss_hot / ff_cold (ff_cold already above 55 %).

Cause: at 1.2 times the ring's top the first stage swings only about 0.4 to 0.95 V, and the
second stage (M9 to M12) cannot move zp and zn, which carry 14 to 18 fF of wiring on top of the
ckd, clkg and dummy gates, far enough in a half period. They settle on one side and the keepers
hold them. Removing all the wiring capacitance from the extracted netlist makes it toggle again
(54.1 % at tt); halving or shrinking the keepers does not, and doubling M9 to M12 makes it toggle
in bursts only. Adjacent Metal4 spines first coupled yn to zp by 7.6 fF; spacing the spines (two
empty slots between the converter's nets, one between all others) and keeping the converter's and
the enable's tracks off neighbouring tracks cut every such coupling below 2.1 fF, which was not
enough.

Fix: not made. The drawing cannot take zp and zn below about 10 fF, so the converter's second
stage or its loads must change in the schematic (for example a buffer between zn and the ckd and
clkg drivers), which needs the gate bench rerun.
