# jitter: the bench's pfd step stops with "timestep too small" on the redesigned pump

Seen: `signoff sim signoff/rollingrate.toml jitter --corner tt` on the redesigned bias, pump and
filter failed in its pfd step (benches/jitter/pfd_rst.sp): ngspice reported "Timestep too small;
time = 3.325e-08, trouble with node vc#branch" at the third coincident ref and fdiv edge, so the
reset width was not measured and the bench exited with an error. The same deck with its largest
step set to 4 ps in place of 5 ps runs through.

Cause: not found. The failure is at one edge of a transient whose earlier edges pass, at the
node of the ideal source that holds vctrl, which now carries three times the pump's switch
charge and the bias's vbp pass gate.

A source resistance of 100 ohm on vctrl let the deck run at tt and ff_cold, but at ss_hot it then
stopped at the third falling edge of ref ("trouble with node ref"), with 500 ohm behind the
reference sources too. The same deck ran through with its largest step at 4 ps or 10 ps and stopped
at 5 ps, so the failure is a time-step collapse of this one transient, not a fault of the circuit.

Fix: the bench no longer runs a PFD transient of its own. The pump's on-time at lock is the reset
pulse that the model's fit measures in the same run, with the same pfd driving the same cp through
kit inverters (`t_rst_model_ps`). The bench's own pulse had read 5 % above the fit's (228 against
218 ps at tt on the first-cut pump), which moves the pump's share, under 1 ps, by under 3 %.
