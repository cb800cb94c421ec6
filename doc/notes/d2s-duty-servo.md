# d2s: the first self-biased input stage set its own duty to 40 %

Seen: with each AC-coupled input inverter biased by a large resistor from its own output (the
usual self-biased inverter), ck had 39.7 % duty and ckd 40.5 % at tt, 960 MHz; zp and zn were
both high 60 % of the period, so the two sides did not correct each other.

Cause: no DC current flows in the bias resistor, so it forces the mean of the inverter's output
to equal its input's DC level. With a swing large enough to switch the inverter fully, the output
is nearly square, and its duty becomes (input level)/vdd, not the inverter's threshold crossing.

Fix: both inputs are biased from one shared replica (an inverter with input tied to output, the
same P/N ratio), which gives the threshold itself and takes no part in the signal path
(`analog/d2s.sch`, M3/M4, C3). ck's duty went to 51 % at tt.
