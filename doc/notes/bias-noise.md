# bias: amplifier and replica noise above the 5 nV/rtHz target

Seen (tt, 960 MHz lock point, .noise of vbn referred to vctrl): the first amplifier (PMOS pair with
NMOS-mirror loads, 2 x 12u/0.26u at 95 uA a side) gave 14 nV/rtHz at 32 MHz and 270 nV at 10 kHz;
the whole bias (amplifier + one-segment replica) 33 nV/rtHz at 32 MHz, 1 uV at 10 kHz.

Cause: the mirror loads had to run at low Vgs (the inputs sit at 0.23-0.57 V), so their gm was
close to the pair's and they doubled the pair's noise; the pair at 0.26 um showed excess
(short-channel) thermal noise, gamma about 1.2; and the replica's own devices, referred to vctrl
through its output conductance (about 0.3 mS), add about 30 nV/rtHz, mostly flicker of its
0.26 um loads and tail.

Fix (partial): stage 1 with rppd loads (2.15 kohm, gain 3.3) and a 8 x 12u/0.5u pair at 120 uA a
side, then a current-mirror OTA (B = 1/2, 1 pF on vbn for a flat 119 MHz tracking response):
9.3 nV/rtHz at 32 MHz (amplifier alone), 14.5 nV at 1 MHz, 114 nV at 10 kHz; replica doubled:
whole bias 24 nV/rtHz at 32 MHz, 77 nV at 1 MHz. Still above 5 nV/rtHz: the
pair's gm would have to triple (about 0.7 mA more than the 1 mW budget allows). Pending for the
jitter bench to weigh (bias share budgeted at 3.5 ps rms).

Later: the replica, not the amplifier, was the larger part of this noise. The redesign is in the note
"bias: replica noise, first redesign (twelve replica copies, vbp from vctrl)".
