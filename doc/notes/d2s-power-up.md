# d2s: the clock gate after a stopped ring, and the converter in standby

Seen (V7): the second retiming flip-flop (q2) was cleared only while clkg was high
(rb2 = en | !clkg), which keeps q2 from falling just before a clkg rise (d2s-reset-runt.md). With
en = 0 the ring stops and the converter's inputs settle at its own threshold, so clkg rests high or
low on mismatch. Resting low, a q2 left at 1 is never cleared, the lgcp's latch stays open, and the
first clkg high phase after en rises reaches clk_out with clk_en = 0.

Fix: en is delayed inside d2s (rhigh 408 kΩ into 340 fF behind a one-sided inverter, so the delayed
en rises at once and falls 120 to 190 ns after en over the three corners). Once it has fallen the
ring has stopped, and q2 is cleared in either phase: rb2 = en | (!clkg & end), one sg13g2_o21ai_1.
The same delayed en powers the converter down (V8): vb is pulled to vdd and the threshold replica is
footed, so xp, xn rest high and clkg and ckd rest low. The gate bench's power-up case drives a
second d2s from a stopped ring (both inputs at vdd), forces q2 and clkg to each of their four
states while en = 0, releases them 50 ns before en rises, and starts the ring 20 ns after en.

Second failure on the way: with vb at vdd both stage-2 outputs rest high, and the weak
cross-coupled pair's N side fought stage 2, 173 µA at tt in standby. The pair's N side now has a
footer (1/0.13) from the delayed en, and the converter draws 2.2 nA in standby (operating point, tt).

Third: the gate bench opened clk_en 2.3 periods after en. The converter now wakes from standby in
about 25 ns (xp and xn return from vdd through 125 kΩ), and the first open burst then carried a
pulse of 36.7 % (gate bench, tt). The bench's first clk_en edge is now 40 periods after en, at the
same phase; the logic opens the gate at least 112 reference cycles after en. Every pulse of the
toggling case was then 49.1 % or more at tt (48.97 % with the old circuit).

Figures (gate bench, `signoff sim` at commit 7be0c04, schematic): no pulse while the gate must be
closed at tt, ss_hot and ff_cold (row gate_power_up), and the shortest power-up pulse 47.5, 48.6
and 46.3 % of the period (row gate_pulse, which takes the shorter of both cases). The d2s of
cb3db74, run by hand in the same deck at tt, let one pulse through (pu_early_pulses = 1).

Note that an en low pulse shorter than the delay (about 120 ns at ff_cold) does not clear q2 in
the low phase of clkg. The logic holds en low for at least one reference cycle, so such a pulse can
come from the bus alone.
