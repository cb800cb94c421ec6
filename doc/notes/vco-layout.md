# vco: the drawn ring and replica bias

The vco (`bias` and `ring`) is drawn by `layout/vco.tcl` in Magic with the kit's MOS and rppd
generators (`make layout`, build/layout/vco.gds). It matches its LVS netlist, analog/lvs/vco.spice,
which xschem writes with `lvs_ignore` set (`make lvs-netlist`), so the ring's estimated wire loads
stay in the simulation netlists and are left out of LVS. `signoff/vco.toml` signs the block off alone:
DRC in the kit's deck, LVS, capacitance-only extraction and the row vco_fmax.

## Floorplan

Every device is one generator call with its fingers in a row (nf = the schematic's m, at the
schematic's finger width). The rows, from the bottom:

| row | devices |
|---|---|
| tails | the four tails of each stage, the three stages side by side |
| input pairs | each stage's pair (8 fingers of 12 um), then its band's switches (NMOS) |
| loads, four rows | diode loads of the p outputs, then of the n outputs, then the vbp loads of each side; each row holds the four band segments of all three stages |
| source switches | MS0 to MS4, then the band switches (PMOS) |
| bias, NMOS | the generator's NMOS, R1 as seven 8 um segments in series, RA and RB |
| bias, PMOS | the generator's PMOS in the vdd well, M1 and M2 in their own well on cs, M9 and M10 on c2 |

Sources and drains leave every row downwards on Metal2 and gates leave upwards, each to its own
net's Metal3 track in the channel between the rows. Every track runs to its net's Metal4 spine on
the right, where the ports are labelled. The 45 um MIM on vbn sits over the spines, its Metal5 plate
on the vss spine and its top plate strapped on TopMetal1 to an island on the vbn spine. Each row
has a substrate or well tap under it.

The source switches are drawn at 1.4 um fingers, half the schematic's count, so their row fits the
width of the others. LVS compares the summed width, which is unchanged.

## Extraction

The layout is 176.5 um by 162.2 um, 28633 um² against the 12000 um² of the stretch row vco_area.
Most of the area is channel: each band of tracks holds every net of its row across the whole
width. Magic extracts 4411 fF of wiring. Each ring node carries 249 to 313 fF (the schematic
estimates 140 fF), vbn 321 fF and vbp 291 fF (80 fF each in the schematic).

The bench (benches/vco.sp) drives vctrl through 6 kΩ and 5.4 pF and the band bits and en through
1 kΩ, and loads ckp and ckn with d2s and the divider behind it, as in pll_top. With `points=4`
it also measures band 7 at the slow end and band 0 at both ends. Frequencies in MHz, ends of the
control window at 0.2 and 0.45 of vdd:

| corner | band, end | extracted | schematic, wire loads | ratio | schematic, bare |
|---|---|---|---|---|---|
| tt | 7, fast | 2403.8 | 2668.7 | 0.901 | 3682.0 |
| tt | 7, slow | 830.8 | 897.8 | 0.925 | 1290.1 |
| tt | 0, fast | 569.6 | 636.5 | 0.895 | 949.1 |
| tt | 0, slow | 170.3 | 187.4 | 0.909 | 284.8 |
| ss_hot | 7, fast | 1728.1 | 1884.0 | 0.917 | 2677.4 |
| ss_hot | 7, slow | 621.7 | 657.6 | 0.945 | 972.7 |
| ss_hot | 0, fast | 406.3 | 444.5 | 0.914 | 683.0 |
| ss_hot | 0, slow | 125.3 | 134.8 | 0.930 | 209.6 |
| ff_cold | 7, fast | 3478.7 | 3940.0 | 0.883 | 5208.8 |
| ff_cold | 7, slow | 1331.8 | 1473.7 | 0.904 | 2021.1 |
| ff_cold | 0, fast | 848.6 | 974.5 | 0.871 | 1389.4 |
| ff_cold | 0, slow | 285.6 | 323.0 | 0.884 | 471.1 |

The extracted ring runs at 0.87 to 0.95 of the schematic with its estimated wire loads, and at
0.60 to 0.67 of the bare schematic. Bands 0 and 7 still reach below 512 MHz and above 960 MHz
at every corner. The overlap of the bands between them is the osc bench's, once the models
configuration reads the layout.

Runs: `signoff sim signoff/vco.toml vco --corner C --at points=4` (extracted), the same with
`--schematic` on a copy of the configuration whose schematic is analog/vco.spice (wire loads) and
with `--schematic` on signoff/vco.toml (bare), 2026-12-22, on the layout of d811374. The sign-off
(`signoff run signoff/vco.toml`) ran the row alone and met it at 2403.8, 1728.1 and 3478.7 MHz.

## DRC and LVS traps

| seen | cause | fix |
|---|---|---|
| LVS found no rppd in the layout | Magic's GDS carries no EXTBlock (111/0) over the resistors | `layout/extblock.py` draws it over every salicide block after Magic writes the GDS (`make layout`) |
| the kit's MIM generator drew 30 um, not 45 um | the generator stops at 30 um a side | the plate, the MIM layer and its contacts are painted directly, 45 um a side; LVS matches `w = l = 45u` |
| R1 (56 um) would not fit a row | one straight segment is taller than the row pitch | seven 8 um segments joined at alternate ends; LVS merges the series resistors |
| M1.d at MS1's contacts | MS1's 0.3 um finger leaves a contact column under Metal1's minimum area | the column's Metal1 is widened for fingers under 0.5 um |
| M4.d at short spines | a net with one track had a spine as short as its via | every spine runs 0.3 um past its end tracks |
| TV1.d at the MIM's top-plate strap | TopMetal1 enclosed the TopVia1 array by less than 0.42 um | a wider strap and a smaller via array |
| bulk mismatch on M1, M2, M9, M10 | their bodies are tied to cs and c2 | their own wells and taps, 2 um away from the vdd well |

## Planted fault

`tests/faults/tail_wrong_track.patch` takes the drain stubs of stage 2's band-4 tail to stage 1's
tail track. LVS reports it (fault `tail_wrong_track` in signoff/vco.toml).
