# osc bench: a stalled transient at tt, 1.14 V, 27 °C on the extraction

Seen: with the drawn vco's extraction in the models configuration, the whole sign-off
(`signoff run signoff/rollingrate.toml --release`, 2026-12-22) voided the osc run at tt, 1.14 V,
27 °C. Its first transient (band 0 at the window's slow end) stopped at 14.1 ns with "timestep too
small" at xv.xring_vbn1, so range_low, range_high and band_overlap were not measured there and the
sign-off failed. The other 17 conditions met every row, and every other row of the sign-off was met.
This is the condition that stalled twice before on the schematic, at xb.enb and xr.vbn1, while the
deck's node shunt was chosen (`doc/notes/osc-d2s-footer-op.md`).

Cause: the deck started the ring from ckp = 1.2 V and ckn = 0.3 V whatever the supply, so at 1.14 V
ckp began 60 mV above vdd and the load devices' drain junctions forward biased at the first step.
Every stall seen in this deck was at 1.14 V.

Checks on a copy of the run's deck, its first two transients alone:

| deck | first transient |
|---|---|
| as run (rshunt 3e8, trap, ckp from 1.2 V) | stalls at 14.1 ns |
| `method=gear` | stalls |
| `reltol=5e-4` | stalls |
| rshunt 1e8 | runs |
| rshunt 1e9 | runs |
| ckp from vdd | runs |

Fix: the ring starts from ckp = vdd. The whole deck at tt, 1.14 V, 27 °C then ran its 56 transients
with fmin 135.6 MHz and fmax 2094.9 MHz (2097.1 MHz in the voided run, whose other transients had
finished). The shunt stays at 3e8, because its value was chosen for the operating point at ss,
1.14 V, −40 °C and the two changes would need the crossings again.
