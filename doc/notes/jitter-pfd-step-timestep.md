# jitter: the bench's pfd step stops with "timestep too small" on the redesigned pump

Seen: `signoff sim signoff/rollingrate.toml jitter --corner tt` on the redesigned bias, pump and
filter failed in its pfd step (benches/jitter/pfd_rst.sp): ngspice reported "Timestep too small;
time = 3.325e-08, trouble with node vc#branch" at the third coincident ref and fdiv edge, so the
reset width was not measured and the bench exited with an error. The same deck with its largest
step set to 4 ps in place of 5 ps runs through.

Cause: not found. The failure is at one edge of a transient whose earlier edges pass, at the
node of the ideal source that holds vctrl, which now carries three times the pump's switch
charge and the bias's vbp pass gate.

Fix: none yet. The jitter row stays unmeasured at tt until the pfd step runs on these circuits.
