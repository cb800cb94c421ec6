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

## The converter did not toggle on the extraction

Seen: ck and ckd stayed static in the duty bench at all three corners on the extraction of
commit b26d511, while the schematic gave ck 54.5 / 52.9 / 55.3 % at tt / ss_hot / ff_cold.

Cause: every stage drove a load of gates and wiring several times its own input. With 10 to 15 fF
on xp and xn the 31 fF coupling capacitors passed too little of the ring's swing, stage 1 (0.6/1.2 um)
swung yp and yn only from 0.43 to 0.90 V into stage 2 and 8 fF of wiring, and stage 2 (0.8/1.6 um)
could not pull zp and zn, which carried the ckd, clock-gate and dummy drivers and 14 to 18 fF of
wiring, past the cross-coupled pair, so the pair held them. Removing the wiring or shrinking the
pair did not cure it, since the schematic had no wiring on these nets to begin with. The ck path
had the same fault in a smaller way. The lgcp's weak GCLK drove the first ck inverter through
14 fF of wire, and ck lost 6 to 9 % of duty there at ff_cold, against 2 % at ss_hot.

Fix (schematic and layout):

| Part | Before | After |
|------|--------|-------|
| coupling XC1, XC2 | 4.5 x 4.5 um | 7 x 7 um |
| stage 1 (N/P) | 0.6/1.2 um | 1.6/3.2 um |
| stage 2 (N/P) | 0.8/1.6 um | 2/4 um |
| zp, zn pair (N/P) | 0.3/0.6 um | 0.5/1 um |
| stage 3, zp to wn and zn to wp (N/P) | none | 4/6 um, footed by 8 um in standby |
| wn, wp pair (N/P) | none | 0.5/1 um, with 0.5 um pull-ups for standby |
| ckd, clock-gate and dummy drivers | on zn and zp | on wn and wp, gate clock 3/6 um, dummy 4.5/9 um |
| replica N (M4) | 0.33 um | 0.44 um |
| ck path after the lgcp | 1.3/1.7 and 4/8 um | 0.8/1, 1.5/3, 2/4 and 8/10 um |

Stage 3 keeps the drivers' gates and wiring off zp and zn, and its own pair undoes the duty that
stages 2 and 3 add. It is footed and its outputs are pulled high while end is low, so clkg and ckd
still rest low in standby, as the clock gate expects. The first two ck inverters stand beside the
lgcp (the gate-path devices moved to the right end of rows 4 and 5), which took GCLK from 25 to
6 fF. M26 and the replica's N then centre the duty. ckd moves by about 2 % for each 0.01 um of
M4, so the replica is the converter's most sensitive device and mismatch was not simulated.

Result, `signoff run signoff/d2s.toml` at commit 5d2f202:

| Corner | ck duty | ckd duty |
|--------|---------|----------|
| tt | 53.02 % | 49.92 % |
| ss_hot | 53.92 % | 50.99 % |
| ff_cold | 47.41 % | 47.91 % |

DRC and LVS pass. The cell is 47.92 x 80 um (3833.6 um2), over the 3,000 um2 budget, so the
sign-off ends in SIGNOFF FAIL on d2s_area alone.

## The gate bench's power-up case after the change

Seen: `signoff sim signoff/rollingrate.toml gate --corner tt` (d2s from its schematic) gave
min_pulse_pct 47.53 %, pu_early_pulses 0 and duty_pct 50.79 % at clk_out0 before the change, and
45.96 %, 1 and 47.78 % after it (gate_pulse met, gate_power_up missed).

Cause: the early pulse comes at 601 ns, when the bench forces zn low and the flop's qb low at
600 ns while the delayed en (end) is still high, so the converter is still live. The forced zn now
reaches clkg through the pair, stage 3 and the gate-clock driver, which is slower than the forced
q2, so the lgcp latch passes q2 = 1 before clkg rises. Before the change clkg was zn's own
inverter and rose first. In standby (end low) stage 3 is footed and wn is held high, so forcing zn
no longer sets clkg at all, and the bench's clkg-high cases no longer force what they name.

Fix: not made here. The bench must force wn (the node that clkg now follows) in place of zn, and
only once end has fallen. benches/gate.sp belongs to the loop's configuration and is left as it is.
