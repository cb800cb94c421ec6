# loop: the bench ran past its 50 minute time-out on a loaded host

Seen: `signoff sim signoff/rollingrate.toml loop --corner tt` on the redesigned bias, pump and
filter was stopped by signoff's 50 minute time-out in the final transient, with every loop row
unmeasured. The same deck that signoff wrote for that run, with the 3 pF vbn capacitor of the final
bias and run by ngspice alone, took 3538 s: 98,961 steps at 31.8 ms a step, against 16.4 to 17.7 ms
in the first sign-off run. It locked 0.88 us after hold release in band 3 and read TIE 3.1 ps p-p,
static phase 54.1 ps, spur -82.3 dBc, power 6.69 mW and 0.39 mV of ripple on vctrl
(benches/loop_post.py on that run).

Cause: the redesign did not add devices (the vbp replica's five are gone, the pass gate adds two,
and the larger replica and pump paths are multipliers on single instances), so the step cost
doubled with the host's load, which ran more simulations at once than it has cores.

Fix: none in these blocks. The loop rows at tt above come from that run, not from signoff's.
