# lf: values for Icp about 24 uA, first choice too fast at the highest-gain corner

Seen: scaling C1 and C2 up and R down to keep fn and zeta at the tripled Icp (R 2.56 kOhm, C1
94.8 pF, C2 6.04 pF) gave, on the behavioural reference loop, 3.6 MHz and 1.7 dB at its nominal
gain, but 5.7 MHz at 1.55 times that gain (`make behav` deck with kl = 1, 0.63 and 1.55, read by
benches/behav/step_bw.py). The transistor ring's lock-point slope spans 2.4 to 5.9 /V over corners
against the reference deck's 3.44 /V, that is 0.70 to 1.72 times the deck's gain, so the highest
corner would pass the 5 MHz row.

Cause: with zeta near 1 the bandwidth follows R Icp Kvco / N and not C1, so R sets the upper
end, while the lowest-gain corner needs zeta of about 0.7 (peaking) and so a large R sqrt(C1).

Fix: R 1.95 kOhm, C1 140 pF (232 MIM units of 20 x 20 um), C2 7.24 pF (C1/19.3). On the reference
loop at 0.70 and 1.72 times its gain: 1.99 MHz with 2.25 dB, and 4.72 MHz with 1.24 dB. MIM area
is 97,600 um2, and fn at tt is about 1.0 MHz (1.35 MHz at the highest-gain corner) with zeta
about 0.9. The hold time constant (ladder, R and switch into C1) is about 0.82 us.
