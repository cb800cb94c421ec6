# gate bench: a burst's slice one point too long

Seen: at the crossing ss_hot_bcs (ss, 1.14 V, 125 °C, bcs passives) the gate bench printed every
figure (pu_early_pulses 0, pu_min_pulse_pct 48.73 %, 460 pulses) but ngspice warned "upper limit 2122
should be 2121", which voids the run, so gate_pulse and gate_power_up were not measured there
(`make crossings` at 9f61751, build/crossings/gate/ss_hot_bcs/.../run.log).

Cause: the power-up case finds each burst's first and last time point as a share of the run's points,
`mean(time le t)*n`, which is an integer only to rounding. The burst's length was then taken as the
difference of the two, so at one run in many it came out one point longer than the slice it named.

Fix: both ends are rounded to the nearest point and the length is read from the slice itself.
The figures at tt are unchanged (gate bench, `signoff sim`), and the crossing's run is void-free.
