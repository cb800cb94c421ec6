# osc: one condition aborts with the TSPC retiming flip-flops in d2s

Seen: the osc bench at tt, 27 C, 1.14 V stopped in its third transient with "Timestep too small;
time = 66.0 ns ... trouble with node xb.enb" (`signoff sim signoff/rollingrate.toml osc --corner tt`),
so range_low, range_high and band_overlap were not measured at that condition. The other five
conditions at tt ran (fmin 125 to 291 MHz, fmax at least 2364 MHz, overlap at least 62.9 %). The same
deck with the former d2s netlist (kit sg13g2_dfrbp_1 retiming flip-flops) finished that condition
(fmin 150.1 MHz), and `.option rshunt=1e10` did not help (abort at 39 ns).

Cause: not found yet. The d2s in this bench has clk_en = 0 and its own supply, and the node named
belongs to the bias generator, so the abort looks numerical (a timestep collapse) rather than a
fault of the converter's function. The gate bench (clk_en and en toggling) and the loop at ss_hot
and ff_cold ran with the new d2s.

Fix: open. Until the cause is found, the osc rows at tt, 27 C, 1.14 V are not measured with the
new d2s.

Outcome: with the redesigned bias generator (vbp from vctrl through its pass gate, twelve replica
copies, 3 pF on vbn), the same condition runs through with the TSPC flip-flops in d2s: the CI run of
the sign-off read fmin 149.6 MHz, fmax 2310.5 MHz and an overlap of 126.1 % at tt, 27 C, 1.14 V,
and no osc condition at any corner stopped. The cause of the earlier collapse was not found, so the
bench keeps no workaround for it.
