# cp: the drawn charge pump

The charge pump is drawn by `layout/cp.tcl` in Magic with the kit's MOS and rppd generators
(`make build/layout/cp.gds`). It matches its LVS netlist, analog/lvs/cp.spice, in which the
estimated wire loads Cw1 to Cw4 are left out. `signoff/cp.toml` signs the block off alone: DRC in
the kit's deck, LVS, capacitance-only extraction, the up/dn match at both ends of the control
window and the area row. The layout is 47.2 um by 52.4 um (2470 um² against the 2500 um² budget).

## Floorplan

Four rows, from the bottom:

| row | devices |
|---|---|
| NMOS, long | MCB3, MNR, MN1 and MN4 (three fingers each, side by side), MB5, MB8, MB9, the first half of XRz |
| NMOS, short | MF, MCB2, MNC1 and MNC4, MN3, MN2 and MN5, MA1, MA2, MA5, MA8, MA9, MB1, MB2 |
| PMOS, long | MPR, MPC, MCB1, MP1 and MP4, MB10, MA10, MCB4, MB3, MB4, then the second half of XRz on the substrate |
| PMOS, short | MPC1 and MPC4, MP3, MP2 and MP5, MA3, MA4, MA6, MA7, MB6, MB7 |

Each main-path device is drawn beside its replica with the same size, finger count and
orientation (MN1/MN4, MNC1/MNC4, MN2/MN5, MP1/MP4, MPC1/MPC4, MP2/MP5), so that the replica's dn
current follows the up path. The m = 3 devices are three fingers of one generator call. The 10 um
buffer pairs (MB1, MB2, MB6, MB7) are four fingers of 2.5 um and the amplifier's 4 um inputs two
fingers of 2 um, so that the short rows stay low. LVS compares the summed widths. XRz is two
chains of four 4.825 um segments in series, which LVS merges into one 38.6 um resistor.

Sources and drains leave every row downwards on Metal2 and gates leave upwards to Metal3 tracks in
the channels, as in the vco. Tracks are packed from the left, so nets that do not overlap share a
track. A net seen in one band of tracks only stays there. Every other net has its own Metal4
riser near its pins, which joins its tracks in the bands it crosses. vss, vdd and vctrl run the
full height on the right edge. XCc and XCd (18 um by 18 um each) lie side by side over the upper
rows, their Metal5 plates on the risers of cz and vss and their top plates strapped on TopMetal1 to
Metal5 islands on the risers of vpc and dump.

## Ports

| port | where |
|---|---|
| up, upb, dn, dnb, vbn | Metal3, on the left edge |
| vbp | Metal2, on the left edge beside vbn (no device uses it) |
| vctrl | Metal4 riser on the right edge, full height |
| vdd, vss | Metal4 risers on the right edge, from the bottom edge to the top edge |

## Extraction

Magic extracts 356.5 fF of wiring. The bench (benches/drawn/cp.sp) holds vctrl with an ideal
source at vwlo and at vwhi, biases the pump from the vco's generator with its ring held still, and
drives it from the pfd with one cycle of fdiv late by 4 ns (up alone) and one of ref late by 4 ns
(dn alone). The match is D1's, |Iup - Idn| over their mean, in percent:

| corner | at vwlo, extracted | at vwlo, schematic | at vwhi, extracted | at vwhi, schematic |
|---|---|---|---|---|
| tt | 1.12 | 2.43 | 0.45 | 0.85 |
| ss_hot | 1.65 | 0.63 | 3.47 | 0.14 |
| ff_cold | 3.95 | 6.00 | 0.08 | 0.97 |

The extracted cp was simulated with the pfd's schematic, since the pfd has no layout in this
configuration yet. Runs: `signoff run signoff/cp.toml` (extracted) and
`signoff sim signoff/cp.toml cp --schematic --corner C` (analog/lvs/cp.spice, no wire loads) on
the layout of 275e0fe.

## Design failures

| seen | cause | fix |
|---|---|---|
| the first drawing was 74 um by 70 um, 5200 um² against 2500 um² | as in the vco, every net had its own track in every band and a spine on the right, and the main and replica paths were interleaved unit by unit | tracks packed from the left, local nets kept off the risers, risers placed near their pins, the main and replica devices as three-finger pairs, the MIM plates over the rows |
| LVS split dump in two, with M4.b and M4.d markers at the top | the dump riser was cut at its Metal5 island, below its track in the top channel (MB7's gate) | each top plate's riser runs to the higher of its island and its highest track |
| M3.d on three short tracks | a net with a single pin had a track as short as its via (0.09 um²) | every track is at least 0.6 um long |
