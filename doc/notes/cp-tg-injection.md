# cp: transmission-gate steering gave 16 ps of offset once the window moved down

Seen: with transmission gates (0.75/0.26 N and 2/0.26 P) in both paths, the offset was 1 ps at
tt on the assumed window 0.35..0.6 of vdd, but 17 ps (tt), 26 ps (ss_hot) and 11 ps (ff_cold) on
the real window 0.2..0.45 (vpre 0.39 V). Pulsing one path at a time, up delivered its current for
191.6 ps and dn for 208.2 ps of the 200 ps pulse. Changing either path's NMOS width moved it
only a little; a baseline of about 0.1 fC a cycle stayed.

Cause: at vctrl near 0.4 V the PMOS half of each gate barely conducts, and the NMOS halves of
the two paths work differently: in the up path the switch's source is the tail node zn, which
falls during the break and turns the switch on early; in the dn path the NMOS's source is vctrl
itself, so it does not. The two paths' effective widths differ by the break (about 10 ps each way).

Fix: complementary single switches: NMOS pair (sources on zn) for up, PMOS pair (sources on zp)
for dn, each the mirror image of the other. Offset 2.0 ps (tt), 3.2 ps (ss_hot), 2.0 ps (ff_cold).
