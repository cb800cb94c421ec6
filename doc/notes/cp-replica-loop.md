# cp: the replica amplifier A1 oscillated

Seen: with A1's tails at one Iref and a 0.3 pF Miller capacitor, the loop that holds the replica
node xr at vctrl rang at about 30 MHz (xr swinging +-300 mV, tt); the AC loop gain showed the
phase through -190 degrees at crossover (vctrl = 0.51 V).

Cause: the dn sources MP1 and MP4 (8/2 um) put about 0.35 pF of gate on vpc, so the second pole
(gm of MP4 over the vpc capacitance) sat near 45 MHz, below the Miller loop's unity gain.

Fix: MP1/MP4 4/1 um (a quarter of the gate, 1.5 % up/dn match still), A1 tails at Iref/4,
Cc 0.49 pF (18x18 MIM) with Rz 20 k (rppd) in series to move its zero into the left half plane.
Phase margin at the ends and middle of the window 0.2..0.45 of vdd, three corners, with the
real bias: 59 to 107 degrees, unity gain 4 to 43 MHz.
