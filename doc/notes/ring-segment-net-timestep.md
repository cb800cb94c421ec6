# ring: time step collapse on a segment gate net after the ring was copied four times

Seen: with every ring device copied four times (see the note on the ring's four copies), the osc
bench at ss_hot, 27 °C, 1.26 V stopped one transient with "Timestep too small; time = 4.70032e-08
... trouble with node xr.vbn1", and range_high and band_overlap were not measured at ss_hot
(`signoff sim signoff/rollingrate.toml osc --corner ss_hot`, 2026-12-21). The run was band 0 at
the window's slow end, the bench's second try at a third of its guessed frequency (70 ns long). The
other 17 conditions ran. The same run failed again at the same instant whenever the bench's
sequence of runs was repeated, and passed when it was run alone, so the collapse is numerical.

Cause: in band 0 the segment gate net vbn1 is held at vss by its pull-down, with its transmission
gate off. It carried only device capacitance, no wire load, although it runs through all three
cells as vbn does.

Fix: each segment gate net (vbn1, vbn2, vbn4, vbp1, vbp2, vbp4) gets the 80 fF wire load of vbn and
vbp in `analog/ring.sch`. The same sequence of runs then passes, and the osc bench measures all 18
conditions at tt, ss_hot and ff_cold (`signoff sim signoff/rollingrate.toml osc --corner
tt,ss_hot,ff_cold`, 2026-12-21, schematic), with every cycle at 50.7 steps or more. The load also
filters the switches' own noise on those nets, and the ring's tail noise at 1 MHz fell from −93.9 to
−94.4 dBc/Hz at ss_hot (jitter bench, estimate).
