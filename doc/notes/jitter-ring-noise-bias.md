# jitter: the ring's .noise counted the bias generator a second time

Seen: in the first jitter run at tt, the ring's free-running phase noise came out at −74.8 dBc/Hz at
1 MHz and its share at 46 ps rms, with the bias generator's own share (54.6 ps) printed beside it.
The hold currents at n2p and t2 were 90 % correlated (at 100 kHz the sum of the two holds carried
4.2e-20 A²/Hz against 6.3e-20 at n2p and 1.6e-19 at t2), more than the one input device shared by the
two nodes can explain, and the split into loads, input device and tail gave the loads a negative
density at most points.

Cause: the ring's noise deck ran the bias generator with the ring. Its noise reached t2 through the
tail devices' gates (vbn) and n2p through the load devices' gates (vbp), correlated between the two,
and the ring's ISF turned it into phase noise. The same noise is the bias share, which the bench
refers to vctrl through the ring's measured gains from vbn and vbp.

Fix: `benches/jitter/ring_noise.sp` holds vbn and vbp with sources at their mean in the kicked run
at lock, so the ring's share holds the ring's own devices only. The rerun at tt gave −87.3 dBc/Hz at
1 MHz and 11.1 ps rms, and the bias share did not change (same run, jitter bench at tt, fitted loop
of a stand-in model while the model's fit was not yet in the branch).
