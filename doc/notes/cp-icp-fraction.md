# cp: Icp did not stay a fixed fraction of the ring's tail current

Seen: a pump tail at vbn with a long channel (2/1 um, for matching) carried 0.50 of the ring's
2/0.26 tail unit at vctrl = 0.3 V and 1.03 of it at 0.7 V (tt); a stack of eight 0.26 um devices
drifted the other way, 0.15 to 0.07. Either would add a 2:1 spread to the loop gain across the
window (D5).

Cause: threshold roll-off and DIBL differ between channel lengths, and the pump's tail sits at
Vds = vctrl while the ring's tail sits near vdd - Vgs.

Fix: the only device on vbn is MF, a 0.35/0.26 slice with the ring tail's own length; its
current is copied by long, wide mirrors (4/1 PMOS, 4/2 NMOS) that set both tails. With the real
bias, Icp is 0.091 to 0.078 of the current of a 4/0.26 tail unit over vctrl 0.24..0.54 V (tt):
1.17:1 instead of 2:1. The match between up and dn does not depend on MF (the
replica sets it).
