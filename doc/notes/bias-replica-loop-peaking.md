# bias: the replica loop peaked once vbp no longer came from its own replica

Seen: with vbp taken from vctrl and twelve replica copies, the bias_noise bench read a tracking
response vbn/vctrl that peaked by 5.6 dB at tt and 12.7 dB at ff_cold, with its -3 dB point at
322 and 481 MHz (`signoff sim signoff/rollingrate.toml bias_noise --corner CORNER`, 1 pF on vbn).
The first cut, on the same bench, peaked by 2.1 dB at tt and 5.3 dB at ff_cold.

Cause: the vbp replica had closed a second path from vbn to rep (vbn lowered vbp, which raised rep)
that cancelled part of the main replica's gain. Without it the loop gain, and so its crossover, is
higher, and the amplifier's inner poles are left with little phase margin.

Fix: the MIM on vbn grows from 26 x 26 um (1 pF) to 45 x 45 um (3 pF). The peaking is then 0 dB at
tt and ss_hot and 1.2 dB at ff_cold, and the lock region tracks at 138, 50 and 272 MHz, at least ten
times the loop's 5 MHz ceiling.
