# pll_top: the assembled macro

The macro is drawn by `layout/pll_top.tcl` in Magic (`make lef` draws it after every leaf and writes
its LEF, build/layout/pll_top.lef). The script reads each drawn leaf's GDS and the kit's standard
cells after `gds readonly true`, places them as subcells and draws the top's wires explicitly. Every
leaf pin is found by its label, so a leaf redrawn with its ports on the same edges needs no change
to the script. `signoff/pll_top.toml` signs the macro off: DRC in the kit's deck, LVS against
analog/lvs/pll_top.spice, capacitance-only extraction, the LEF check, the area and the standby power
of the extracted macro. Its planted fault crosses the pfd's up and upb risers on their way to cp
(tests/faults/pll_top_up_crossed.patch), which LVS must catch.

## Floorplan

The filter's MIM array (268.4 um by 400.4 um) fills the left of the macro. Its Metal5 sheet, which is
vdd and every unit's bottom plate, has nothing under it but its own device strip, so the leaves that
stop at Metal4 are placed beneath it. The leaves with MIM of their own stand in a column on its right.

| block | place | orientation |
|---|---|---|
| lf | the lower left corner, over the channel | as drawn |
| vco | over cp and win, its left 102 um under the sheet, its decoupling MIM 7 um clear of it | mirrored in y |
| cp, win | side by side on the channel, right of the sheet | as drawn |
| pfd | under the sheet, left of cp, over the filter's device strip | as drawn |
| d2s | over the vco, its inputs down, its right edge on win's | turned 270 |
| div | under the sheet, left of d2s, its ckd level with d2s's | turned 180 |
| xri, xrb | in the channel under win | as drawn |
| xfp, xfo | under the sheet, left of the divider, on its output's level | as drawn |
| xb0 to xb3 | in a row over d2s | as drawn |

The vco is placed so that its ckp and ckn spines stand midway under d2s's two inputs, which are 5.09
um apart against the spines' 0.52 um. Each wire of the pair rises on Metal4 from the same height,
jogs 2.285 um on Metal3 away from the other, and rises again to a TopMetal1 pad on its input, so both
have the same length on the same layers. The extraction gives the pair 7.7 fF (ckp) and 9.0 fF (ckn)
of top wiring on nodes of about 255 fF.

The filter's ports drop on Metal4 to a channel of Metal3 tracks under it, with vctrl on the track
nearest the filter and ref's two nets on the lowest. vctrl rises between cp and win to win's input and
to a track under the vco, which joins cp's vctrl riser and the vco's vctrl spine. A gap of 5.6 um
between the sheet and cp holds one Metal4 riser a net for refb and hold (to the pfd's left pins, over
its top), the pfd's four outputs (to cp's left edge) and vbn and vbp (from the vco's spines).

## Ports

Every signal pin is on the east edge, in three groups: the channel's (hold, ref), the column's (en,
band0 to band2, near_lo, near_hi, clk_en) and the top channel's (clk_out0 to clk_out3 together, then
fdiv, p0, p1, p2).

| port | layer |
|---|---|
| vdd, vss | the inner and outer rings, Metal5 across and Metal4 up the sides; the pins are the top sides |
| hold, ref, clk_out0 to clk_out3, fdiv, p0 to p2 | Metal3 |
| en, band0 to band2, near_lo, near_hi, clk_en | Metal5 |

## Supplies

The rings are 4 um wide, vss outside. The filter's sheet is strapped to the vdd ring along its whole
top edge, and the vco's vdd spine takes four 1 um Metal5 straps from the east ring below its
decoupling MIM, whose plate takes three vss straps. The blocks under the sheet reach vss through
Metal4 to the rings, and the divider's vdd rail, d2s's vdd bar and the drivers' row take vdd from
the sheet itself. The clock buffers' rails are doubled on Metal5 with a via stack at every cell boundary.

## Extraction

The macro is 383.3 um by 434.4 um (166,500 um² against the 170,000 um² budget). It holds 100,564 um²
of MIM, 57.5 % of the 174,800 um² that rule MIM.gR recommends for a chip (layout/mim_area.py).

The top's own wiring on the nets that pll_top.sch loads with an estimated cparasitic is the macro's
extracted capacitance on the net less the leaves' own (`python3 layout/wire_loads.py build/extracted` after `signoff
extract` of the macro and of each leaf):

| net | estimate (fF) | top wires, extracted (fF) |
|---|---|---|
| vctrl | 30 | 21.3 |
| ckd | 20 | 1.4 |
| fdiv | 30 | 23.3 |
| ck | 40 | 11.0 |
| near_lo | 20 | 3.7 |
| near_hi | 20 | 3.9 |
| refb | 20 | 42.1 |
| fdivp | 10 | 59.2 |

refb and fdivp run far beyond their estimates. refb joins the pfd's left edge to win's right edge,
and fdivp runs from the drivers down the vco's left side to the pfd. The ring's nodes gain 7
to 17 fF in the macro over the vco's own extraction (n1p and n1n the most, their stage lying under
the sheet), which the loop, simulating the leaf's extraction, does not see.

The standby bench (benches/drawn/pll_top.sp) reads 7.97 uW at tt on the extraction, against 4.87 uW
for the schematic in benches/standby.sp. refb carries 61.8 fF of wiring in the macro against the
schematic's 20 fF, and at 64 MHz and 1.2 V the difference costs about 3.8 uW.

## Design failures

- LVS split vctrl in two (the filter and win, cp and the vco) and left win's ref open. Cause: the
  risers from the channel ended on their tracks without a via. Fix: a via stack where a riser meets
  its track.
- LVS found the pfd's reset capacitor at 1 x 1 um. Cause: analog/lvs/pll_top.spice predated the
  pfd's new schematic. Fix: the LVS netlist regenerated with `make lvs-netlist`.
- DRC found Metal3 islands under the minimum area where a via stack passes from Metal4 to Metal2, then
  a pad 0.2 um from the next track. Fix: every stack pads the metals it passes through, and the
  stack onto cp's vbp pin has its pad drawn away from the neighbouring track. The kit cells' input
  vias got Metal2 pads for the same rule.
- The standby bench's operating point failed with the shunt at 1e12, and at the schematic bench's
  1e9 the shunts of the macro without d2s and the divider drew 1.7 uA. Fix: 1e10.
