# Gain calibration: the ramp's slope cannot set one bandwidth

## Seen

The review's fix for P2 measures Icp·Kvco/(C1 + C2), the slope of vctrl's ramp in frequency with
the pump held on, and sets a 2-bit pump code from it. A study on the model fitted from the drawn
leaves, before any circuit was changed, finds that a code chosen from that slope cannot bring the
bandwidth within ±15 % of one figure at every ratio and corner, even with a continuous code and a
perfect measurement.

## Cause

For the loop's damping here (peaking 1.4 to 2.5 dB) the bandwidth follows the proportional path,
Icp·R·Kvco/N, more than the natural frequency, whose square is the slope over N. The slope leaves R
out and divides by C, and the product R·(C1 + C2) moves by −19 % to +23 % from tt over the corners
(R 1.73 to 2.16 kΩ, C1 126 to 154 pF in the fits). A code that holds the slope therefore leaves the
bandwidth spread by the corners' R·C.

## Figures

`python3 -m model.gain_study` on the model bench's fits at tt, ss_hot and ff_cold (`signoff sim
signoff/rollingrate.toml model` on efd7768's netlists, with the bench saving its fit as it now
does; the fitted values are those of efd7768's CI run). The code is chosen at each ratio's lock
point, and the bandwidth is the sampled model's:

| C1, C2, R | measured | code | bandwidth spread | peaking |
|---|---|---|---|---|
| 140 pF, 7.29 pF, 1.93 kΩ (as drawn) | Icp·Kvco/(C1 + C2) | continuous | ±24.7 % | 1.60 dB |
| 140 pF, 7.29 pF, 1.93 kΩ | Icp·Kvco/(C1 + C2) | four codes | ±43.1 % | 1.79 dB |
| 140 pF, 7.29 pF, 1.93 kΩ | Icp·R·Kvco | continuous | ±0.3 % | 1.60 dB |
| 140 pF, 7.29 pF, 1.93 kΩ | Icp·R·Kvco | four codes | ±13.3 % | 1.70 dB |
| 80 pF, 5.33 pF, 3.00 kΩ | Icp·Kvco/(C1 + C2) | continuous | ±17.2 % | 1.93 dB |
| 80 pF, 5.33 pF, 3.00 kΩ | Icp·R·Kvco | four codes | ±14.0 % | 1.51 dB |
| 80 pF, 5.33 pF, 2.00 kΩ | Icp·R·Kvco | four codes | ±13.6 % | 2.50 dB |
| 60 pF, 3.00 pF, 2.50 kΩ | Icp·R·Kvco | four codes | ±14.9 % | 2.17 dB |

The four codes are geometric and span the measured quantity's spread over the 24 cases, 3.24:1 for
the slope and 2.12:1 for the step. With the step, four codes leave ±13 to ±15 % from their own
quantisation (steps of 1.29), before any error of the measurement itself. Without a code the
bandwidth is 2.01 to 4.33 MHz (±47 %, CI run of efd7768).

## Resolution of the step (estimate)

At tt and N = 15 the step is about Icp·R·Kvco = 27 µA × 1.93 kΩ × 3.37 GHz/V = 176 MHz, 18 % of the
output, and the ramp moves vctrl by Icp·Tref/(C1 + C2) = 2.9 mV a reference cycle. Counted at
N = 8 over two windows of W cycles after the pump turns on and one before, each count is about
1.9·W and one edge uncertain. The step, 1.5 times the first count less half the second and the one
before, comes out within ±3 edges in 1.9·W, or ±27 % of itself at W = 32 and ±14 % at W = 64.
Over 2 × 64 cycles the ramp and the step take vctrl about 0.42 V down, beyond the window's fast
end. Counting fdiv edges alone therefore resolves the step too
coarsely within the window, and the measurement needs a finer count (of the ring, or of fdiv's phase
against ref) or a smaller current while it is made.

Two trials in the model, with fdiv kept from the PFD so that up stays on, bear this out, and neither
was kept. Two counts after the pump turned on, the ramp removed, read the step 67 % low to 30 % high
at W = 32 over the 24 cases, with vctrl leaving the window. A dither, up for one window and dn for
the next so that vctrl returns each period and the ramp cancels in the difference, read it 50 %
low to 11 % high at W = 8 over 32 periods and drifted down to 200 mV below the window's fast end,
because the pump's current grows as vctrl falls and each switch between up and dn loses part of a
cycle.

## What follows

The quantity to measure is the step through R, Icp·R·Kvco. How to measure it to a few percent
within the control window is still open: a finer count (of the ring itself, or of fdiv's phase
against ref), a smaller current while it is measured, or a dither that keeps vctrl near its lock
point with up and dn balanced. A way around the measurement is a filter whose R follows the
pump's current inversely, so that Icp·R·Kvco is held by the circuit. Two bits then meet ±15 % only with a measurement error near zero, so
either the code gains a bit (eight codes would leave about ±5 % by the same quantisation, not
simulated) or the target band is wider. Nothing in the circuits or the logic has been changed for
this yet.
