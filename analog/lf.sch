v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf: loop filter returned to VDD (the ring's swing is referenced to VDD): RZ in series with C1, C2 across, from vctrl to vdd.
Values from the loop design with Icp about 24 uA: R 1.95 kOhm, C1 140 pF, C2 7.2 pF = C1/19.3.
One rppd string vdd -> vss gives vwhi, vpre and vwlo at kwhi, (kwlo+kwhi)/2 and kwlo of vdd (analog/window.spice: kwlo = 0.2, kwhi = 0.45).
hold = 1 ties vctrl to vpre through a transmission gate; its complement is made inside.} -100 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -480 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {devices/ipin.sym} -100 -450 0 0 {name=p2 lab=hold sim_pinnumber=2}
C {devices/ipin.sym} -100 -300 0 0 {name=p7 lab=en sim_pinnumber=3}
C {devices/opin.sym} -100 -420 0 0 {name=p3 lab=vwlo sim_pinnumber=4}
C {devices/opin.sym} -100 -390 0 0 {name=p4 lab=vwhi sim_pinnumber=5}
C {devices/iopin.sym} -100 -360 0 0 {name=p5 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} -100 -330 0 0 {name=p6 lab=vss sim_pinnumber=7}
T {RZ: 1.95 kOhm rppd, 2 x 14.7 um (35 Ohm heads + 260 Ohm/sq x 7.35 sq);
wide for low flicker and matching.} 330 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RZ w=2e-6 l=14.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l2 lab=vc1}
T {MIM unit 20 x 20 um = 0.603 pF (1.5 fF/um2 + 40 aF/um edge), top plate on the signal.
C1: m = 232, 140 pF, 92,800 um2. C2: m = 12, 7.24 pF = C1/19.3, 4,800 um2.
MIM in all 97,600 um2. Both returned to vdd. C2 at C1/20 keeps its pole (about 11 MHz)
clear of the loop's bandwidth at the highest-gain corner.} 330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=232 spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l3 lab=vc1}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=12 spiceprefix=X}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l6 lab=vdd}
T {Ladder: 16 kOhm in all, rppd 1 um wide (35 Ohm per head):
75 uA, 90 uW at 1.2 V; Thevenin at vpre 16k x 0.325 x 0.675 = 3.5 kOhm
(3.9 at res wcs), so hold settles C1 with (3.5k + 1.95k + 0.4k) x 140 pF = 0.82 us.
RL4 8.8k (0.55), RL3 and RL2 2.0k (0.125 each), RL1 3.2k (0.2).} 730 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -500 0 0 {name=RL4 w=1e-6 l=33.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l8 lab=vwhi}
C {sg13g2_pr/rppd.sym} 700 -380 0 0 {name=RL3 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l9 lab=vwhi}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l10 lab=vpre}
C {sg13g2_pr/rppd.sym} 700 -260 0 0 {name=RL2 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l11 lab=vpre}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l12 lab=vwlo}
C {sg13g2_pr/rppd.sym} 700 -140 0 0 {name=RL1 w=1e-6 l=11.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l13 lab=vwlo}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l14 lab=vlb}
T {Hold switch: NMOS 2/0.13 (vpre 0.39 V: Vgs 0.8 V, about 0.4 kOhm)
with PMOS 2/0.13 for the upper window; off leakage at 125 C
is nA, far below Icp. Inverter 1/0.13 and 0.5/0.13 makes holdb.} 930 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l16 lab=vctrl}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l17 lab=vpre}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -350 0 0 {name=MHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l19 lab=holdb}
C {devices/lab_pin.sym} 1170 -380 0 0 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 1170 -320 0 0 {name=l21 lab=vpre}
C {devices/lab_pin.sym} 1170 -350 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l23 lab=hold}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l25 lab=holdb}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l27 lab=hold}
C {devices/lab_pin.sym} 1170 -230 0 0 {name=l28 lab=holdb}
C {devices/lab_pin.sym} 1170 -170 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1170 -200 0 0 {name=l30 lab=vss}
T {ladder footer 16/0.13: en = 0 leaves the taps at vdd, so vctrl rests at vdd through hold
and the comparators' tails (gate on vwlo) are off; RL1 is short by the footer's 40 Ohm} 730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=MLF l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 20 0 0 {name=l31 lab=en}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l32 lab=vlb}
C {devices/lab_pin.sym} 720 50 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 720 20 0 0 {name=l34 lab=vss}
