# win: the drawn window comparators

The two window comparators are drawn by `layout/win.tcl` in Magic with the kit's MOS generators
(`make build/layout/win.gds`). The layout matches analog/lvs/win.spice, and `signoff/win.toml` signs
it off alone: DRC in the kit's deck, LVS, capacitance-only extraction, both thresholds on the
extraction at tt, ss_hot and ff_cold, and the area.

## Floorplan

Each comparator is one column, the low one on the left. The two columns hold the same rows in the
same order, from the bottom:

| row | devices |
|---|---|
| NMOS | the mirror (MLC, MLD), then the register's NMOS (F1, F2, F4, F7) |
| PMOS | the tail (MLT), then the register's PMOS (F3, F5, F6, F8, F9) |
| pair | a dummy, the diode-side device (MLA), the output-side device (MLB), a dummy |

Each pair device is one generator call with two 4 um fingers on a shared source. The two devices
of a pair are placed side by side in the same orientation, and each has a dummy on its outer side,
so both see the same neighbours. The dummies have gate, source and drain on vdd, and LVS drops
them.

Sources and drains leave every row downwards on Metal2 and gates leave upwards, each to its net's
Metal3 track in the channel between the rows, as in the vco. The nets that belong to one comparator
(its tail, mirror and register nodes) share track heights with the other comparator's, since their
tracks never overlap. Every net has one Metal4 spine, placed over the columns, so the block is no
wider than its two columns.

In every channel the quiet tracks (vctrl, the window ends, the tail and amplifier nodes) are kept
apart from ref and the register's nodes. A supply track stands between the two groups, and a vss
shield across the whole width is added to a band that has no supply of its own. The down band of a
channel is stacked in the reverse order, so the two bands meet at their noisy tracks.

| port | edge | layer |
|---|---|---|
| vctrl, vwlo, vwhi | left | Metal5 |
| ref, near_lo, near_hi | right | Metal5 |
| vdd | top, a strap across the width | Metal5 |
| vss | bottom, a strap across the width | Metal5 |

## Extraction

The layout is 35.1 um by 39.7 um, 1393 um² against the budget of 1500 um². Magic extracts 139.6 fF
of wiring. vctrl carries 8.6 fF and has no coupling to ref or the register's nodes. vwlo couples
0.08 fF to ref.

The bench (benches/drawn/win.sp) holds vwlo and vwhi on ideal sources at the window's ends, runs ref
at 64 MHz with a 1 ns (10-90 %) edge, and loads each flag with 20 fF. vctrl falls 1 mV a reference
cycle through near_lo's threshold, then rises through near_hi's. A threshold is vctrl at the fall of
ref that decides the flag's last change, read from its window end. Its resolution is therefore
1 mV. Thresholds in mV:

| corner | near_lo, extracted | near_lo, schematic | near_hi, extracted | near_hi, schematic |
|---|---|---|---|---|
| tt | 41.7 | 42.7 | 35.1 | 37.1 |
| ss_hot | 46.7 | 47.7 | 41.1 | 43.1 |
| ff_cold | 40.7 | 41.7 | 34.1 | 35.1 |

The extraction moves both thresholds by 1 to 2 mV towards the window's ends. Both stay within the
15 to 60 mV of rows win_lo_threshold and win_hi_threshold at every corner.

The models configuration's win bench (benches/win.sp, with the filter's ladder, the reference's
inverters and the logic's flops) was also run on this extraction, with its fingers merged
(`make build/layout/win_merged.spice`), from a copy of signoff/rollingrate.toml in which win has
the layout keys (`signoff sim CONFIG win --corner C`, 2026-12-22). Its rows against the same bench
on the schematic:

| corner | lo threshold (mV) | hi threshold (mV) | power (uW) | kick (fC) |
|---|---|---|---|---|
| tt, extracted | 41.5 | 35.2 | 11.8 | 0.064 |
| tt, schematic | 41.5 | 37.2 | 8.8 | 0.070 |
| ss_hot, extracted | 46.2 | 40.4 | 8.4 | 0.065 |
| ss_hot, schematic | 47.2 | 43.4 | 5.9 | 0.081 |
| ff_cold, extracted | 40.5 | 33.4 | 17.3 | 0.040 |

The wiring on the register's nodes adds about 3 uW. The amplifiers' outputs carry 10 fF (olo) and
15 fF (ohi) of wiring, which slows them: near_hi's hysteresis grows from 4.7 to 7.7 mV at tt and
from 5.7 to 11.7 mV at ss_hot, and the flags' worst valid time after ref's fall from 0.29 to
2.05 ns at tt and from 0.46 to 2.94 ns at ss_hot. The logic takes the flags at ref's rise, 7.8 ns
after its fall, so 4.9 ns remain at ss_hot. Neither figure is a row.

Runs: `signoff run signoff/win.toml` (extracted, SIGNOFF PASS) and
`signoff sim signoff/win.toml win --corner C --schematic` (schematic), 2026-12-22.

## Design failures

| seen | cause | fix |
|---|---|---|
| kick 0.25 to 0.47 fC on the extraction at tt against 0.070 fC on the schematic (models win bench) | ref's track lay beside vwlo's along both columns (2.3 fF), and the register's tracks beside olo, ohi and the pair's sources | the quiet and noisy tracks are grouped apart with a supply track between them, and the down bands are stacked in reverse: 0.064 fC |
| LVS: vwhi had two more PMOS gates, vctrl and vwlo one fewer | the script renamed the low column's nets for the high one by substring, which turned vwlo into vwhi | only the column's own nets and near_lo are renamed |
| NW.b between the columns | the two wells of a PMOS row stood 0.1 um apart | the high column starts 0.6 um further right |
| M3.d at a short track | a pin next to its spine left a track under Metal3's minimum area | every track is at least 0.5 um long |

## Planted fault

`tests/faults/win_pair_drain.patch` takes the drain stubs of the low pair's output device (MLB) to
the diode net's track. LVS reports it (fault `win_pair_drain` in signoff/win.toml).
