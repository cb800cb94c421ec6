# bias: replica noise, first redesign (twelve replica copies, vbp from vctrl)

Seen: the bias_noise bench on the first-cut bias (two replica copies, vbp from a second replica)
read 25.5 nV/rtHz at 32 MHz and 78 nV/rtHz at 1 MHz referred to vctrl at the N = 15 lock region,
1.04 mW at vwlo (`signoff sim signoff/rollingrate.toml bias_noise --corner tt`). The device contributions of the same
.noise (ngspice lists them when the analysis is given a summary interval) put most of it in the
main replica's load and tail devices (MBR, MTR, MDR), the next part in the vbp replica (MBV, MTV,
MDV), in both thermal and flicker noise, and little in the amplifier.

Cause: inside the loop, a replica device's noise current moves rep as if it were a step of vctrl,
so it is referred to vctrl through the replica's output conductance, i_n/g_rep. Both scale with
the number of copies, so the referred noise falls only as 1/sqrt(copies), and the copies cannot
be made longer than the ring's devices without losing the match to the ring. The vbp replica's
noise reached vbn a second time through the main replica's vbp device.

Fix: vbp is now vctrl itself, taken through a pass gate (NMOS 4/0.13, PMOS 8/0.13) that en opens,
so the buffered copy and its noise are gone. The main replica has twelve copies of the weight-1
segment in place of two. The ring's load gates add about 0.2 pF to vctrl, which is small against
C2. The bias_noise bench now reads:

| corner | white (32 MHz) | 1 MHz | power, lock region | power at vwlo | tracking -3 dB | start-up |
|---|---|---|---|---|---|---|
| tt | 6.2 nV/rtHz | 15.2 nV/rtHz | 1.66 mW | 2.27 mW | 138 MHz | 57 ns |
| ss_hot | 9.0 nV/rtHz | 18.4 nV/rtHz | 1.13 mW | 1.51 mW | 50 MHz | 91 ns |
| ff_cold | 4.6 nV/rtHz | 13.3 nV/rtHz | 2.64 mW | 3.58 mW | 272 MHz | 39 ns |

(`signoff sim signoff/rollingrate.toml bias_noise --corner CORNER`, with the 3 pF on vbn of the
note on the replica loop's peaking). The start-up sense node stays below 6 mV once the bias has
settled, so the injector is off in regulation at both ends of the window. The 1 MHz target (20 nV/rtHz)
is met at every corner, and the white target (8 nV/rtHz) at tt and ff_cold. At ss_hot the white
floor is now the amplifier's second stage and input pair, with the replica a third of it. The
window's fast end at ff_cold draws 3.58 mW, above the 3 mW budget, while the lock region stays
under it at every corner.
