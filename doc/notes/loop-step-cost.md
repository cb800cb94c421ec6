# loop: one time step of the transistor loop costs 10-17 ms, four to seven times D15's budget

Seen: the loop bench's first transient (10 ns at tmax 5 ps, hold = 1) with the transistor cp, d2s, div,
bias and ring (pfd and lf still stand-ins) took 20.9 s for 2,016 steps, about 10 ms a step (3.1 Newton
iterations a step, 90 % of the time in the matrix load). D15 allowed 2.4 ms for 0.5 M steps in 20 min.
A lock from vpre at 5 ps (about 1.5 us after release, as the behavioural deck shows for the 11 %
start offset of band 2 at vpre, plus 20 locked cycles) is 0.4 M steps: about 65 min.

Cause: about 500 MOSFETs on the PSP model through OSDI (ring 94, bias 30, cp 42, d2s 24 plus two
kit flip-flops and a clock gate, divider 127, PFD, buffers); each evaluation costs a few microseconds.
The step itself cannot be lengthened (>= 200 steps an output cycle in the measured window, and a ring
simulated at 20 ps runs 0.1 % slow against 5 ps, which would kick the loop when the step changes).

Fix, first (withdrawn): the bench forced vctrl to the voltage where the ring ran at N*fref and put the
reference on fdiv, so that only 25 cycles were simulated after release. That measured the loop at the
state it assumed (doc/notes/loop-settling.md) and never showed acquisition.

Fix, now: the step is not lengthened below 50 an output cycle, and the lock is shortened only by the
product's own preset, vpre, in the band that the bench's band search chose. Band search runs at 40 ps
(edges are counted, not timed); the final run, hold release then 1.5 us of acquisition and 23 cycles,
runs at 20 ps (52 steps an output cycle; TIE from interpolated edges). Measured at tt with 2 us of
acquisition: 124,490 steps at 16.6 ms a step, 2403 s in all (40 min); the bench now budgets 1.5 us
(lock took 1.14 us at tt), about 30 min a corner. This misses D15's 20 minutes a corner: the loop
bench runs its three corners side by side in CI under `minutes = 50`. Cutting the deck's step cost
(fewer PSP devices in the divider and the clock path, or a lighter model for the kit cells) is open.

## Second attempt: fewer devices in the PFD and the converter

Seen: a time step of the whole deck costs the same for every MOSFET, whatever it does. The loop
deck holds 537 PSP devices: divider 127, d2s 118 (68 of them in two sg13g2_dfrbp_1 and 20 in the
clock-gating cell), PFD 103 (68 in two sg13g2_dfrbp_1), ring 94, pump 42, bias 33, buffers 16,
filter 4. A copy of the bench's first transient with the divider replaced by a pulse source cut the
matrix load time from 48.2 s to 35.8 s (26 %, against 24 % of the devices).

Fix: the PFD's flip-flops are now dynamic D = 1 cells of eight devices each (analog/pfd.sch), and
the converter's two retiming flip-flops are TSPC cells of fourteen (analog/d2s.sch). The clock-gating
cell, the divider and the other blocks are unchanged. The deck now holds 447 devices (PFD 53, d2s 78).
The reset pulse at coincident edges is 200 ps at tt (219 before), with up and dn within 1 ps of each
other.

Result: the old and the new deck's first transient (10 ns at 5 ps, hold = 1, tt, 2014 steps), run
side by side on the same loaded machine, took 60.1 s and 48.8 s (matrix load 50.3 s and 40.8 s):
29.8 and 24.2 ms a step, a cut of 19 %. ngspice's KLU solver gave no gain on the new deck (42.5 s
against 39.9 s side by side). The loop bench's own first transient read 21.9 ms a step on the new
deck during its run at tt (`signoff sim signoff/rollingrate.toml loop --corner tt`), where the
committed tree read 16.4 ms on a quieter machine.

This does not halve the step cost. Halving needs at most about 270 devices. The ring, pump, bias,
buffers and filter alone hold 189, so the divider, converter and PFD together would have to fit in
about 80, which a divider of three TSPC 2/3 cells (41 devices each today) cannot. The divider was
left as it is in this round: a leaner cell must still count at 4.65 GHz at ff_cold (divck bench),
and the gain (about 8 % for a third fewer devices in the divider) did not justify the risk.

## Run length

The final transient no longer runs a fixed 1.5 us of acquisition and 23 cycles. It pauses every
four reference cycles from 0.4 us after release, and once the phase has settled
(doc/notes/loop-settle-check.md) it runs 21 more cycles and stops. The post script prints the whole
deck's steps, seconds and step cost, and the step cost of its first transient. Measured with the
new deck (`signoff sim signoff/rollingrate.toml loop --corner tt,ss_hot,ff_cold`, three corners side
by side on a shared machine):

| corner | settled after release | time steps | run time | first transient, ms a step |
|---|---|---|---|---|
| tt | 1.63 us | not finished | over 3000 s | 15.4 |
| ss_hot | 1.25 us | 95,885 | 2618 s | 19.5 |
| ff_cold | 1.19 us | 96,385 | 2878 s | 19.0 |

The run at tt settled 1.63 us after release and was then stopped by the 50-minute time-out that the
configuration still held, a few minutes short of its last 21 cycles, so its rows were not read in
this round (the time-out is now 110 minutes). The loop settles with a time constant of about 0.18 us
after it has locked within 50 ps, and the TIE row needs the phase settled to a few picoseconds, so a
corner still takes 44 to 53 minutes here.
