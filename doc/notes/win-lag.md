# win: the amplifier lagged the bench's sweep by 3 to 5 mV

Seen: with a 0.3/8 um tail (under 1 uA an amplifier), a 4/1 um pair and mirrors 1:2 (near_lo) and
1:2.5 (near_hi), the win bench at tt (before commit 9a8f1ab, without its kick figure) read near_lo
setting 35.6 mV above vwlo on the falling sweep and clearing 42.3 mV above it on the rising one (6.7
mV apart), and near_hi setting 42.2 mV below vwhi and clearing 51.9 mV below it (9.7 mV apart). The
two comparators drew 2.4 uW with their registers. No flag chattered, and the comparators have no
positive feedback ahead of the register.

Cause: the amplifier's output node (about 12 fF of pair drain, mirror drain and register gates) is
charged by gm times the input's excess over the threshold, which grows only as fast as the sweep (1
mV a cycle). The output then reaches the register's threshold about t = sqrt(2 C dV / (gm s)) after
the input has crossed, about 125 ns or 8 mV with gm near 6 uS (an estimate). The figure is a lag,
which reads as hysteresis, and it moves the set threshold towards the window's end by half of it.

Fix: tail 1/4 um (about 2 to 5 uA over corners, from the supply power) and pair 8/1 um, so that the
pair stays in weak to moderate inversion at the higher current. The gap fell to 3.7 and 4.7 mV at tt
(2.7 to 5.7 mV over corners) for 8.8 uW (win bench, schematic, at 9a8f1ab, win-design.md). Under
thermal drift the lag is negligible, and the rows read the set value, the one nearer to the window's
end.
