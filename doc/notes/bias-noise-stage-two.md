# bias: second attempt at the white noise at ss_hot (longer second-stage mirrors)

Seen: after the first redesign the white noise at ss_hot was 9.0 nV/rtHz against the 8 nV/rtHz
target, and the device contributions of the bench's .noise there put the largest part of the noise
at 32 MHz in the amplifier's second stage (the current-mirror OTA, M9 to M16), then the replica,
then the input pair.

Tried: second-stage NMOS mirrors 1 um to 2 um long, PMOS mirror 0.5 um to 1.5 um (lower gm for the
same current, so less noise current), and the vbp pass gate twice as wide. On the bias_noise bench
(3 pF on vbn): white 8.57, 5.93 and 4.43 nV/rtHz, 1 MHz 17.4, 14.7 and 13.0 nV/rtHz at ss_hot, tt and
ff_cold, but tracking peaked by 1.8 dB at tt and 5.2 dB at ff_cold
(`signoff sim signoff/rollingrate.toml bias_noise --corner CORNER` on the changed netlist).

Cause: stage 1's gain is held near 3.3 by its headroom (its outputs must stay near 0.25 V for the
input pair to stay saturated at vwlo), so stage 2's noise is divided by little. Longer mirrors lower
that noise only by about 5 % and bring the mirrors' poles down into the replica loop's crossover.

Not adopted: the gain in noise is small and costs the loop its phase margin at ff_cold.
