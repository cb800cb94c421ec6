# jitter: random jitter estimated from impulse sensitivity and .noise

The `jitter` bench (`python3 -m benches.jitter`, decks in `benches/jitter/`) estimates the random
jitter of clk_out at 960 MHz, integrated from 10 kHz to 32 MHz, at one corner. ngspice has no
periodic noise analysis and its devices are silent in a transient, so every figure below is an
estimate built from simulated sensitivities and small-signal noise. The reference is taken as
noiseless, and the converter, divider and clock buffers add no noise of their own in it.

## Method

Lock point. The model is fitted at the corner (`model.fit.fit` for N = 15) and gives N = 15's band
from its band search at vpre and the vctrl where its f_b(v) reaches 960 MHz. Two transients of the
`vco` level and d2s (loaded as in `pll_top`, clock gate closed, vctrl from a source) 10 mV either
side give the oscillator gain Kvco, and the lock vctrl is moved to where their line crosses 960 MHz.
The kicked runs must then run within 1 % of 960 MHz, or the bench fails.

Impulse sensitivity. Two transients at the lock point, 80 steps a period, each with 36 charge kicks
(triangular current pulses of 20 ps, 8 fC since the ring has four copies of every device, so 2 fC a copy as on the first ring) on stage 2's nodes n2p, n2n and t2, twelve phases a
node, one kick every two periods after eight periods of settling. The second run has every kick
negated. The difference of the two runs' edge times steps at each kick, and its step over one period
ending 0.15 period before each kick gives the phase shift, hence Γ in rad/C. Taking the difference of
+q and −q cancels the time-step pattern that the kicks' breakpoints leave and the kicks' even-order
response. The n2n kicks are folded onto n2p half a period earlier and the t2 kicks onto t2 half a
period later (differential symmetry, residual printed as `isf_symmetry_pct`). Stages 1 and 3 are
taken as stage 2 shifted in phase, so the ring's total is three times stage 2's. Stage 3 also drives
d2s, which this ignores.

Device noise through the cycle. At 16 instants of one unkicked period, the vco's ring is held with
voltage sources on all nine of its nodes (six outputs, three tails) at their values at that instant,
with vbn and vbp held on the vco's ports at their mean at lock and vctrl at vbp. Three .noise analyses at each instant read the hold
currents at n2p, at t2, and their sum, at 100 kHz and 100 MHz. The input device between n2p and t2
is the only device in both holds, with opposite signs, so it drops out of the sum, and the stage
splits into its loads, its input device and its tail (the other input device is the first half a
period later). PSP through OSDI gives ngspice no per-device noise, which is why the classes come from
the hold currents. S(f) = A + B/f through the two frequencies gives each class's white and flicker
density at each instant.

Free-running phase noise. With Γ_eff = Γ(n2p) for the loads, Γ(t2) − Γ(n2p) for the input device and
−Γ(t2) for the tail, white noise reaches the phase through the mean of Γ_eff²·A and flicker through
the square of the mean of Γ_eff·√B (the effective ISF of Hajimiri and Lee, "A General Theory of Phase
Noise in Electrical Oscillators", with the noise-modulating function taken from .noise at each
instant rather than from a fitted shape). S_φ(f) = (Σ⟨Γ_eff²A⟩ + Σ⟨Γ_eff√B⟩²/f)/(2πf)² and L = S_φ/2.

Bias generator. The vco and d2s with vbn and vbp held on the vco's ports give the ring's gains Kn and Kp (central
differences, 5 mV either side; `doc/notes/jitter-gain-split.md`). A .noise of the vco at the
lock point reads Kn·vbn + Kp·vbp, the ring's frequency deviation, and dividing it by Kvco refers it
to vctrl (`bias_white_nv` at 32 MHz, `bias_1m_nv` at 1 MHz). An AC run of the same deck gives the
generator's gains dvbn/dvctrl and dvbp/dvctrl, and the gain through the generator,
−(Kn·dvbn/dvctrl + Kp·dvbp/dvctrl) (`kvco_bias_path_ghz_v`), must lie within 5 % of Kvco
(`gain_split_error_pct`, row gain_split, review finding V9).

Pump. A .noise of the pump and the vco, its ring held still, with vctrl held at the lock point reads the current noise into vctrl
with both pulses on and with both off. At lock the pump conducts only while up and dn overlap for
the reset pulse, so the on density is weighted by t_rst/Tref and the off density by the rest
(t_rst is the reset pulse that the model's fit measures with the `pfd` driving the `cp` through kit
inverters; doc/notes/jitter-pfd-step-timestep.md says why the bench no longer times it itself). The static phase error widens one of the two pulses at lock, which this leaves out.

Filter resistor. 4kTR with R, C1 and C2 from the model's fit, through the divider from R to vctrl.
An AC run of `lf` fitted by the bench itself (`r_own_kohm` and so on) checks the model's values.

Loop. The model's `phase_transfer` at N = 15 in its table band (31 points, 10 kHz to 32 MHz) gives
H, interpolated onto 400 points. The ring's phase noise sees |1 − H|², a vctrl noise v gives
(v·Kvco/f)²·|1 − H|², a pump current sees the filter impedance to vctrl first, and R sees its
divider. The shares and the total are integrated over 10 kHz to 32 MHz.

## First figures

These are the figures of the first ring. The ring of four copies and its figures are in the note on
the ring's four copies, and the drawn vco's in `doc/notes/jitter-drawn-vco.md`.

The jitter bench at each corner with the model merged (`signoff sim signoff/rollingrate.toml jitter
--corner CORNER`, schematic netlists, estimate). Earlier runs of the same circuit gave the same
figures and 5.9 to 8.1 CPU-minutes a corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rj_ps_rms (total), ps | 55.5 | 81.7 | 31.3 |
| rj_ring_ps | 11.1 | 16.6 | 7.1 |
| rj_bias_ps | 54.1 | 79.6 | 30.3 |
| rj_pump_ps | 1.3 | 1.8 | 0.9 |
| rj_r_ps | 5.6 | 7.9 | 3.4 |
| ring_l1m_dbc (free-running) | −87.3 | −85.6 | −89.1 |
| its white part, dBc/Hz | −88.7 | −86.5 | −91.4 |
| its loads / input devices / tails, dBc/Hz | −90.5 / −99.4 / −90.7 | −89.4 / −98.0 / −88.3 | −91.2 / −99.8 / −94.4 |
| bias_white_nv (at 32 MHz) | 30.0 | 35.9 | 23.3 |
| bias_1m_nv | 92.9 | 105.6 | 83.1 |
| band, lock vctrl | 3, 0.405 V | 5, 0.377 V | 1, 0.412 V |
| Kvco own / model, GHz/V | 3.66 / 3.77 | 3.56 / 3.66 | 3.15 / 3.26 |
| Icp own / model, µA | 7.80 / 7.85 | 5.28 / 5.30 | 14.57 / 14.58 |
| t_on own / t_rst model, ps | 228 / 218 | 285 / 271 | 180 / 173 |
| R, C1, C2 (model) | 5.98 kΩ, 54.9 pF, 5.44 pF | 6.70 kΩ, 60.4 pF, 5.98 pF | 5.33 kΩ, 49.4 pF, 4.90 pF |
| bandwidth model / own s-domain, MHz | 2.81 / 2.64 | 2.13 / 1.96 | 3.98 / 3.75 |
| isf_symmetry_pct | 7.0 | 9.2 | 6.4 |
| CPU, min (model fit included) | 6.0 | 7.3 | 8.0 |

The bench's own AC fit of `lf` agrees with the model's R, C1 and C2 within 0.1 % at every corner,
and its Kvco lies 3 to 4 % below the model's.

The row (at most 12 ps rms at every corner) is missed at all three. The bias generator sets the
figure at every corner, as the architecture's check predicted (about 36 ps at tt from the plan's
formulas with 24 and 77 nV/√Hz). Its flicker near the loop's bandwidth dominates, which is why
ss_hot, with the lowest pump current and bandwidth, is the worst corner. The filter resistor's share
passes its 4 ps budget only at ff_cold, where the pump current is highest. `doc/plots/phase_noise.png`
shows the output phase noise by source at tt (`make phase-noise`).

A silent bias generator would not close the row either. The ring, R and pump alone add up to 12.5 ps
at tt and 18.5 ps at ss_hot (rss of the shares above). At ss_hot the ring's free-running noise turns
from 1/f³ to 1/f² near 200 kHz, and at 1 MHz the loads and the tails contribute about equally while
the input devices are about 9 dB below them.

## Checks of the method

- Time step: 80 steps a period and 16 bias points gave 11.14 ps for the ring against 11.10 ps at
  100 steps and 24 points (two runs at tt, both shaped by a stand-in loop of the architecture's
  values before the model's fit was merged).
- Linearity: kicks of 4 fC in place of 2 fC changed Γ by 1.5 % rms over the 36 kicks (at most
  1.6 % of its peak), from one more pair of kicked runs of `benches/jitter/ring.sp` at the lock
  point of the first ss_hot run.
  On the ring of four copies, kicks of 16 fC in place of 8 fC changed Γ by 2.4 % rms (1.5 % without
  the last kick, a tail kick at 0.97 of the period that moved by 5.9 % of the peak), from
  `python3 -m benches.jitter.linearity` on the jitter bench's ss_hot run folder.
- Stage symmetry: one pair of kicked runs on stage 3 (ckp, ckn, t3) at the tt lock point gave an
  output-node Γ 6 % and a tail Γ 9 % below stage 2's in rms, and a tail Γ whose mean, which carries
  the tail's flicker, is near zero (−0.12e12 rad/C against −2.8e12 for stage 2). Counting stage 3,
  which also drives d2s, as a copy of stage 2 therefore overstates the ring's share somewhat. Stages 1
  and 2 drive the same load.
- Unit tests (`tests/test_jitter_*.py`): a synthetic kicked waveform with known phase steps (sign and
  factor of the ±q difference, kick phase), integration of a flat L over a decade and of a
  Lorentzian, the white-noise formula through a type-II loop, the class split of the hold currents,
  the filter fit, and missing, garbled or failing ngspice output.
