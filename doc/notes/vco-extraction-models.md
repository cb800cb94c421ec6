# vco: the extraction in the models configuration

`signoff/rollingrate.toml` lists the drawn `vco` as one cell in place of `ring` and `bias`, with
its layout and `parasitics = "c"`. A listed parent hides its children's layout, so the leaves
`ring` and `bias` are no longer listed, and every bench that holds the vco simulates its
extraction. The schematic's estimated wire loads on the ring (140 fF a node, 80 fF on vbn, vbp and
the segment nets) leave the simulation with it.

## Netlist cost

Magic writes each finger as its own transistor: 1528 MOS instances, 10 rppd segments, the 45 um
MIM and 662 wiring capacitors. Simulated as written, a loop step cost about 3.5 times the
schematic's (a `signoff sim` of the loop on an earlier branch of this work, 2026-12-22, whose run
folders were not kept; not rerun since). `layout/reduce.py` (run by `make extract` after `signoff extract`) merges fingers that
share gate, bulk, model, w and l and join the same two nets in either order into one instance with
m = their count and each finger's mean junction areas and perimeters. It gives 124 instances, and
the signoff configuration names the result as the vco's `extracted` netlist. The wiring capacitors
and the resistor segments are kept as Magic wrote them, so the netlist holds all of Magic's
capacitance.

A second reason for the merge: `.option rshunt` adds its resistor at every device node, so the
1528-instance netlist read vctrl 4.75 mV low through the vco bench's 6 kOhm source, against
0.33 mV with the merged or schematic netlist (vco bench runs on the same earlier branch, not rerun
since).

## One supply

In the schematic the ring and the bias generator were separate cells, and the osc, bias_noise
and jitter benches powered them from separate sources to read each power alone. The drawn vco has
one vdd, so those benches now print the vco's power, ring and generator together (`vco_power_mw`
in bias_noise at the operating point, `vco_mw` in the jitter bench at the lock point). The
architecture's budgets are 3 mW for the ring and 3 mW for the generator; signoff/pending compares
the vco's power with their sum.

## Benches that hold the generator alone

The pump, hold and release benches and the model's pump and PFD fits need vbn and vbp from the
generator but not an oscillating ring. They hold the vco with band 0 and ckp and ckn tied to vdd,
so the ring rests and its devices still load vbn and vbp as in the macro. The divck bench runs the
vco in band 7 for its first part and drops it for the second, as before.

## Inner nets

The extraction is flat: the schematic's `xring.n2p` is `xring_n2p`. signoff renames such probes in
the plain decks. The decks that Python writes (the loop's state capture, the agree bench's held
run and the jitter bench) name them through `model.spice.vco_net`, which reads the netlist that
the run includes.
