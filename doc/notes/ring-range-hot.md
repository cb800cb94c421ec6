# ring: band 0's slow end above 512 MHz at 125 C

Seen: the first band plan (base 3 units of 2u/0.26u loads) gave fmin = 614 MHz at tt 125 C 1.26 V,
and the second (base 2 units of 1.5u) 539 MHz at ff 125 C 1.26 V: range_low (<= 512 MHz) failed.

Cause: at the slow end (vctrl = 0.45 vdd) the loads run at low overdrive, where the threshold's
fall with temperature outweighs the mobility's: the ring runs faster hot, and the span of a band
shrinks from 3.9:1 (ss -40 C) to 2.0:1 (ff 125 C).

Fix: base segment 1.5 units (3 half-unit devices; segments 2, 4, 8), loads 0.7u, input pair 24u:
band 0 slow end 411 MHz at ff 125 C 1.26 V, band 7 fast end >= 1679 MHz at ss, overlap >= 44 %.
The margins (1.25x on 512, 1.75x on 960) are set for extraction (0.64-1.14 of this schematic).
