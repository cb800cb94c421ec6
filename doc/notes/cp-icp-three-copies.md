# cp: Icp raised to about 24 uA with three copies of each path

Seen: the filter resistor's share of random jitter does not depend on R (about sqrt(kT N Kvco/Icp)/f0),
and at Icp 7.7 uA it was 5 to 8 ps rms over corners, more than its 4 ps budget.

Fix: the up path (MN1, MNC1, MN2, MN3), the dn path (MP1, MPC1, MP2, MP3) and their replica (MN4,
MNC4, MN5, MP5, MPC4, MP4) are three copies each, while the reference slice MF, its mirrors, A1 and
the dump follower A2 keep their currents. Icp is then 3 I(MF) and stays the same fraction of the
ring's tail current over the window (see the note on the Icp fraction). The pole at vpc does not move, because
MP1 and MP4 bring three times the gate and three times the gm, and A1's Miller loop keeps its unity
gain. The pump bench, driven by the pfd, reads at tt:

| figure | before | now |
|---|---|---|
| Icp at vpre | 7.7 uA | 24.0 uA |
| Iup / Idn at vwlo | 15 / 15 uA | 46.4 / 45.5 uA |
| Iup / Idn at vwhi | 3.2 / 3.2 uA | 9.8 / 9.7 uA |
| up/dn match at vwlo, vwhi | 0.9, 0.2 % (ideal pulses) | 2.0, 0.8 % |
| pump power | 87 uW | 135 uW |

(`signoff sim signoff/rollingrate.toml pump --corner tt --samples 0`). The output holds no current
between pulses, as before (idle 3.7 nA at vpre).
