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

Fix: `benches/gate.sp` forces wn, the node that clkg's driver now follows, in place of zn. The
gate bench, which simulates the extracted d2s, then met gate_pulse and gate_power_up at every
corner in the CI run of b6afaef.

## The area budget, second attempt

The redesign above left the cell at 47.92 x 80 um (3833.6 um2) against the architecture's 3,000 um2.
Most of its height was Metal3 channel (64 tracks at 0.6 um and 2.4 um of clearance in each of the six
channels, against 25 um of devices), and its width was set by the converter's rows, which also
carried the ck driver. The second attempt changed the drawing only. The schematic is unchanged.

| Part | Before | After |
|------|--------|-------|
| track pitch | 0.6 um | 0.52 um (Metal3 0.3 um wide, 0.22 um apart) |
| clearance in a channel | 2.4 um | 0.78 um |
| fingers on the row's tap net | stub to a vss or vdd track | Metal1 strap to the tap |
| ck driver (four inverters) | right end of the converter rows | right end of the flip-flop rows, under the lgcp |
| rows from the bottom | flip-flops, resistors, converter | flip-flops, converter, resistors |
| XRD | 12 segments of 12.5 um | 16 segments of 9.38 um (150.08 um) |

In a channel the first track now sits 0.4 um above the row below and the last one under the tap of
the row above, since nothing else in the cell uses Metal3. The two bands of a channel stay 0.6 um
apart because a gate stub ending on the lower band and a drain stub ending on the upper one may
share a column. The pitch and clearances alone gave 47.92 x 65.68 um (3147.4 um2). Moving the ck
driver took the widest row from 46.8 to 40.9 um, and the cell to 41.68 um. The spines then fill
almost every slot, so they stand further from their pins and the channels need 67 tracks. With the
resistors on top, xp and xn reach stage 1 across one row instead of across the resistor row. The
lgcp stays at the right end of the converter's N row, so GCLK crosses only the flip-flops' P row.
XRD's 150.08 um matches the schematic's 150 um in LVS.

| Net | Wiring before | Wiring after |
|-----|---------------|--------------|
| xp, xn | 12.1, 12.9 fF | 14.9, 13.8 fF |
| GCLK | 5.6 fF | 6.1 fF |
| clkg | 36.9 fF | 44.3 fF |
| ck | 15.3 fF | 10.7 fF |

Result, `signoff run signoff/d2s.toml` at commit d8ff622:

| Corner | ck duty | ckd duty |
|--------|---------|----------|
| tt | 50.66 % | 50.87 % |
| ss_hot | 51.15 % | 51.76 % |
| ff_cold | 47.55 % | 49.01 % |

The cell is 41.68 x 68.28 um (2845.9 um2), within the budget. DRC, LVS and the planted fault pass.
The verdict stays SIGNOFF FAIL only because `signoff/pending` still lists d2s:spec:d2s_area, which
now excuses nothing. With that row removed (tried on a scratch copy) the verdict is SIGNOFF PASS.

## The macro's wiring after the smaller d2s

Seen: with the new cell, `signoff run signoff/pll_top.toml` failed DRC (M3.d at two buffer inputs,
M5.f beside d2s) and LVS (ckp shorted to ckn).

Cause: `layout/pll_top.tcl` reads d2s's labels but relied on three features of the old drawing.

- It ran ck on Metal3 from the ck pin to the last buffer, which reaches every buffer only while ck
  is labelled left of the first one. The ck spine now ends low in the cell, so the label falls
  between the buffers and xb0 and xb1 were left open.
- It takes en and clk_en from their labels to d2s's vss edge on Metal5, straight over the lower
  rows. clk_en's strip came 0.59 um from the plate of the en delay's capacitor.
- It centres the vco's ckp and ckn spines under d2s's ckp and ckn labels and jogs them apart on one
  Metal3 track. The vco cannot be placed left of x = 170.5 um, where its decoupling MIM meets the
  filter's sheet, so the labels' mean must lie at most 39.8 um into d2s. With the coupling capacitors higher in
  the cell it was 46.2 um, the vco stopped 6.4 um short of the centre, and the two jogs overlapped.

Fix: in `layout/pll_top.tcl` one Metal3 segment joins the first buffer's input to the ck riser. In
`layout/d2s.tcl` the en delay's capacitor moves until it is 0.9 um clear of the en and clk_en spines,
and the coupling capacitors hang below the lower ends of their spines with ckp leaving along XC1's
lower edge. The labels' mean is 37.3 um (38.3 um before the change), and the vco is centred again,
at x = 172.98 um (172.02 um before). Note that ckn must stay above ckp in the cell, in the order of the vco's spines, or the
jogs cross again. `signoff run signoff/pll_top.toml` at commit d8ff622 then gives SIGNOFF PASS
(standby 7.97 uW at tt, 166,501 um2).
