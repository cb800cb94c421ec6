# ring: four copies of every device, for the jitter row

Seen: after the redesign of the bias generator, the pump current and the filter, the jitter row was
missed at ss_hot with 16.1 ps rms against 12 (ring 15.1, filter resistor 4.5, bias generator 3.4,
pump 0.9 ps), and met at tt (10.8 ps) and ff_cold (6.8 ps), in the CI run of 2026-12-20 (jitter
bench, estimate). The ring's share was about four times its 4 ps budget (Architecture, section
"After the first loop"). Its free-running phase
noise at ss_hot was −85.3 dBc/Hz at 1 MHz, and the loop cannot suppress it further: 64 % of the
share lies below 2 MHz, around the loop's bandwidth, which the bandwidth row (1.5 to 5 MHz) and
ff_cold's 4.44 MHz leave no room to raise.

Cause: the ring's own device noise against its node charge. Every node's swing, and with it the
bands and the oscillator gain, depends only on the ratio of each device's current to its load
capacitance. With k parallel copies of every device, every noise current density and the charge
swing both grow k times, so L(f) falls by 10 log k and the ring's share by √k.

## Ring power first

The ring's own supply draws 1.14 mW at the tt lock point at 960 MHz (band 3, vctrl 0.405 V), with
the converter on its own supply as its load (jitter bench `ring_mw`, tt, 2026-12-21, the ring
before this change). The loop drew 6.65 mW at tt against the 14 mW row (loop bench, CI run of
2026-12-20). Four copies add about 3.4 mW, which leaves the row met by about 4 mW. Three copies
would give about 8.7 ps for the ring and 10.4 ps in all at ss_hot, four give about 7.5 and 9.5 ps,
the architecture's total. Four copies were chosen for the larger margin on the row, because the
estimate leaves out the converter, the divider and the buffers. The ring then exceeds its 3 mW
budget in the architecture's power plan, while the loop stays within its row.

## Change

| device | before | now | reason |
|---|---|---|---|
| loads (diode and vbp), 0.7u/0.26u | m = 3 base, 2, 4, 8 | m = 12, 8, 16, 32 | four copies |
| input pair, 24u/0.13u | m = 1 | m = 4 | four copies |
| tails, 1.4u/0.26u | m = 3, 2, 4, 8 | m = 12, 8, 16, 32 | four copies |
| band switches (inverters, transmission gates, pull-downs and pull-ups) | m = 1 | m = 4 | four times the gate load at the same RC, and the switches' noise scales with the rest |
| diode source switches, 0.7u/0.13u | m = 18, 12, 24, 48 | m = 72, 48, 96, 192 | six for each load device, as before |
| wire load on each ring node | 35 fF | 140 fF | the devices span four times the length, so the schematic stays at about 0.7 of the bare ring |
| wire load on vbn and vbp | 20 fF | 80 fF | as above |
| wire load on each segment gate net | none | 80 fF | see the note on the time step collapse on a segment gate net |

The replica bias copies one segment's current density, so it is unchanged. The pump's current is
mirrored from vbn by its own devices and stays the same. The kit's devices carry m, so the deck's
transistor count stays as it was.

The larger gate load on vbn (about 0.45 pF of tail gates in band 3 and 0.86 pF in band 7, estimated
from the gate area, against 3 pF on vbn) slows the replica loop. Its tracking bandwidth fell from
138, 50 and 272 MHz to 94, 37 and 195 MHz at tt, ss_hot and ff_cold, still more than ten times the
loop's, and its start-up with the ring running from 57, 91 and 39 ns to 67, 106 and 47 ns, with the
injector's gate at 5.7 mV or less once settled (`bias_noise` bench, 2026-12-21). Its noise and
power did not change (9.06 nV/√Hz white at ss_hot, 1.13 to 2.64 mW in the lock region). The band
switches are four copies each, so the segment gates settle through them as fast as before, in about
0.2 ns (estimate), which is small against the band search's wait.

vbp is vctrl through the bias generator's pass gate, so the load devices' gates now sit on the
filter. They add about 0.34 pF at tt (band 3), 0.49 pF at ss_hot (band 5), 0.19 pF at ff_cold
(band 1) and 0.64 pF in band 7 to the first ring's 0.1 to 0.2 pF, estimated from the gate area.
That is 3 to 9 % of C2 (6.5 to 8.0 pF), in parallel with it. The model fits `lf` alone by an AC run
and does not see it. In the jitter bench's s-domain loop with the fitted R, C1, C2, Icp and Kvco,
C2 larger by that amount moves the bandwidth by under 0.5 % and the peaking by at most 0.03 dB
(estimate). The pass gate's resistance, a few hundred ohms, and that load put a pole near 1 GHz.

The jitter bench's kick charge is 8 fC in place of 2 fC (2 fC for each copy), so each kick is the
same small fraction of the node charge. Two more kicked runs at 16 fC at the ss_hot lock point
changed the impulse sensitivity by 2.4 % rms over the 36 kicks, 1.5 % without the last one, which
moved by 5.9 % of the peak (a tail kick at 0.97 of the period). The rms of each node's sensitivity
changed by at most 2 % (`python3 -m benches.jitter.linearity` on the jitter bench's ss_hot run
folder, 2026-12-21). The first ring gave 1.5 % for 2 and 4 fC.

## Figures

Jitter bench, `signoff sim signoff/rollingrate.toml jitter --corner CORNER`, 2026-12-21, schematic,
estimate. "Before" is the CI run of 2026-12-20.

| figure | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|---|---|
| rj_ps_rms (limit 12) | 10.8 | 6.44 | 16.1 | 9.24 | 6.8 | 4.04 |
| ring share, ps | 9.9 | 4.86 | 15.1 | 7.25 | 6.3 | 3.12 |
| filter resistor share, ps | 3.2 | 3.23 | 4.5 | 4.49 | 1.9 | 1.95 |
| bias generator share, ps | 2.6 | 2.64 | 3.4 | 3.44 | 1.6 | 1.61 |
| pump share, ps | 0.7 | 0.70 | 0.9 | 0.91 | 0.5 | 0.48 |
| ring, free-running, at 1 MHz, dBc/Hz | −87.3 | −93.5 | −85.3 | −91.7 | −89.2 | −95.3 |
| its loads / input devices / tails at 1 MHz, dBc/Hz | | −96.4 / −105.4 / −97.2 | −89.4 / −98.1 / −87.8 | −95.6 / −104.2 / −94.4 | | −97.4 / −105.8 / −100.7 |
| ring_mw, ring's own supply at lock | 1.14 | 4.51 | | 4.32 | | 4.58 |
| band, lock vctrl | 3, 0.405 V | 3, 0.407 V | 5, 0.377 V | 5, 0.379 V | 1, 0.411 V | 1, 0.414 V |
| Kvco at lock, GHz/V | 3.68 | 3.69 | 3.60 | 3.61 | 3.16 | 3.17 |

The tt "before" ring power is the jitter bench at tt on the ring before this change (2026-12-21),
whose other figures matched the CI run (10.78 ps, ring 9.93 ps).

The other rows that the ring moves, `signoff sim signoff/rollingrate.toml BENCH --corner CORNER`,
2026-12-21, schematic (before: the CI run of 2026-12-20):

| row | limit | corner | before | now | bench |
|---|---|---|---|---|---|
| range_low (fmin, highest of 6 conditions) | ≤ 512 MHz | tt / ss_hot / ff_cold | 289.6 / 194.9 / 425.7 | 291.1 / 195.6 / 428.2 | osc |
| range_high (fmax, lowest of 6) | ≥ 960 MHz | tt / ss_hot / ff_cold | 2310.5 / 1795.0 / 3001.5 | 2344.7 / 1820.0 / 3048.7 | osc |
| band_overlap (lowest of 6) | ≥ 10 % | tt / ss_hot / ff_cold | 64.4 / 85.2 / 49.1 | 64.4 / 85.2 / 49.1 | osc |
| bw_low / bw_high | 1.5 / 5 MHz | ss_hot | 1.99 / 2.36 | 1.97 / 2.23 | model |
| bw_low / bw_high | 1.5 / 5 MHz | ff_cold | 3.69 / 4.44 | 3.67 / 4.43 | model |
| peaking | ≤ 3 dB | ss_hot / ff_cold | 1.96 / 1.76 | 1.99 / 1.77 | model |
| hop_settle | ≤ 3 µs | ss_hot / ff_cold | 1.09 / 0.72 | 1.11 / 0.72 | model |
| bias tracking lag (fit) | | ss_hot / ff_cold | 0.71 / 0.40 ns | 1.21 / 0.50 ns | model |
| div_count | 0 | tt | 0 at 3150 MHz | 0 at 3175 MHz | divck |
| lock_typical | 1 | tt | 1 | 1 | loop |
| lock after hold release / settled | | tt | 0.88 / 1.22 µs | 0.86 / 1.24 µs | loop |
| spur | ≤ −32 dBc | tt | −70.3 | −69.6 | loop |
| tie | ≤ 20 ps | tt | 5.3 | 5.0 | loop |
| static_phase | ≤ 150 ps | tt | 37.7 | 37.2 | loop |
| power | ≤ 14 mW | tt | 6.65 | 10.01 | loop |
| vctrl ripple | | tt | 0.39 mV | 0.39 mV | loop |
| time steps, run time, cost of a step | | tt | 94,223, 2156 s, 20.3 ms | 94,235, 2414 s, 22.7 ms | loop |

The ring's frequencies rise by 0.4 to 1.6 %, because the converter's input, which stage 3 drives, is
now a smaller part of that node's load.
The loop at ss_hot and ff_cold (`signoff sim signoff/rollingrate.toml loop --corner ss_hot,ff_cold`,
2026-12-21, schematic; before: the CI run of 2026-12-20):

| figure | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|
| locked, band | 1, 5 | 1, 5 | 1, 1 | 1, 1 |
| lock after hold release / settled | 1.08 / 1.69 µs | 1.35 / 1.69 µs | 0.72 / 0.82 µs | 0.72 / 0.83 µs |
| spur | −89.8 dBc | −81.6 dBc | −71.9 dBc | −75.5 dBc |
| tie | 2.5 ps | 2.5 ps | 4.9 ps | 3.5 ps |
| static_phase | 57.2 ps | 55.6 ps | 26.9 ps | 26.3 ps |
| power | 5.68 mW | 8.92 mW | 8.21 mW | 11.62 mW |
| time steps, run time, cost of a step | 119,590, 2583 s, 19.7 ms | 119,600, 3003 s, 22.9 ms | 72,474, 2042 s, 23.5 ms | 75,673, 2312 s, 25.7 ms |

At tt the loop's power rose by 3.36 mW, the ring's own rise (1.14 to 4.51 mW at the lock point). The
loop chose band 3 again (1020 MHz at vpre, against 1014). The deck's transistor count did not
change (six wire-load capacitors were added), and its first 10 ns cost 16.2 ms a step at tt. The
higher mean cost of a step at every corner may come from the shared machine's load during these
runs, which a CI run will tell.

The jitter row is now met at every corner, with 2.8 ps of margin at ss_hot (estimate). The ring's
share (7.2 ps at ss_hot) still exceeds its 4 ps budget in the architecture's plan. The total stays
within the plan's 9.5 ps because the bias generator's and the pump's shares are far below theirs,
while the filter resistor's 4.5 ps is also over its 4 ps.
