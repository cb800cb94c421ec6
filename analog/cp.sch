v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: replica-biased differential charge pump. up = 1 sinks Icp from vctrl (vctrl falls, ring speeds up); dn = 1 sources Icp into vctrl.
Between pulses both currents flow into the dump node, which A2 holds at vctrl, so vctrl carries no current (D11).
Icp is a fixed fraction of the ring's tail current: MF has the ring tail's length (0.26 um) and its gate on vbn (D5).
The dn source is set by a replica of both paths (MN4..MP4) whose middle node xr A1 holds at vctrl: Idn = Iup over the window (D1).
vbp is not used: the replica sets the dn current more exactly than a copy of the ring's load would.} -200 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=up sim_pinnumber=1}
C {devices/ipin.sym} -200 -350 0 0 {name=p2 lab=upb sim_pinnumber=2}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=dn sim_pinnumber=3}
C {devices/ipin.sym} -200 -290 0 0 {name=p4 lab=dnb sim_pinnumber=4}
C {devices/iopin.sym} -200 -260 0 0 {name=p5 lab=vctrl sim_pinnumber=5}
C {devices/ipin.sym} -200 -230 0 0 {name=p6 lab=vbn sim_pinnumber=6}
C {devices/ipin.sym} -200 -200 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} -200 -170 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=vss sim_pinnumber=9}
T {Reference: MF is a 0.35/0.26 slice of the ring's 4/0.26 tail unit
(same L, so the fraction holds over the window); both paths and their replica
are three copies of the mirrors' output, so Icp = 3 I(MF), about 23 uA at vpre, tt;
PMOS mirrors 4/1 and NMOS 4/2: long and wide for matching and output
resistance. MCB2 (1/2) and MCB4 (4/2) set the cascode gates so that
the tails keep about 0.12-0.16 V across them at the window's ends.} 100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MF l=0.26u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=pr}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l5 lab=pr}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l6 lab=pr}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l9 lab=pr}
C {devices/lab_pin.sym} 220 150 0 0 {name=l10 lab=nr}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l13 lab=nr}
C {devices/lab_pin.sym} 220 250 0 0 {name=l14 lab=nr}
C {devices/lab_pin.sym} 220 310 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 280 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MCB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 440 0 0 {name=l17 lab=pr}
C {devices/lab_pin.sym} 220 470 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 220 410 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 440 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MCB2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 220 570 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MCB3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 760 0 0 {name=l25 lab=nr}
C {devices/lab_pin.sym} 220 730 0 0 {name=l26 lab=vcp}
C {devices/lab_pin.sym} 220 790 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 0 0 {name=MCB4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 920 0 0 {name=l29 lab=vcp}
C {devices/lab_pin.sym} 220 950 0 0 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 220 890 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 920 0 0 {name=l32 lab=vdd}
T {Up path, three copies: tail MN1 4/2 (8 um2: sets the up/dn
match with MN4), cascode MNC1 2/0.26 keeps the
switch node zn small (charge sharing with dump).
Steering pair: NMOS 0.75/0.26, sources on zn; the
dn pair is its PMOS image, sources on zp, so the two
paths switch alike (no transmission gates: their
other half injected 0.15 fC a cycle, one way).} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN1 l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l33 lab=nr}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l34 lab=zt}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MNC1 l=0.26u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l38 lab=zn}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l39 lab=zt}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN2 l=0.26u w=0.75u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 120 0 0 {name=l41 lab=up}
C {devices/lab_pin.sym} 720 90 0 0 {name=l42 lab=vctrl}
C {devices/lab_pin.sym} 720 150 0 0 {name=l43 lab=zn}
C {devices/lab_pin.sym} 720 120 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MN3 l=0.26u w=0.75u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 440 0 0 {name=l49 lab=upb}
C {devices/lab_pin.sym} 720 410 0 0 {name=l50 lab=dump}
C {devices/lab_pin.sym} 720 470 0 0 {name=l51 lab=zn}
C {devices/lab_pin.sym} 720 440 0 0 {name=l52 lab=vss}
T {Dn path, three copies: source MP1 4/1 (4 um2, matched to MP4),
cascode MPC1 4/0.26, PMOS steering pair 2/0.26
(gate at 0 V: zp settles near 0.55 V, clear of vctrl).} 1100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP1 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l57 lab=vpc}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l58 lab=zpt}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=MPC1 l=0.26u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l62 lab=zp}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l63 lab=zpt}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP2 l=0.26u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l65 lab=dnb}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l67 lab=zp}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MP3 l=0.26u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l74 lab=dump}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l75 lab=zp}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l76 lab=vdd}
T {Replica: copies of both paths with their gates on,
meeting at xr; A1 sets vpc so that xr = vctrl, hence
I(MP4) = I(MN4) at the output's own drain voltages,
and MP1 copies it: Idn = Iup at every vctrl.} 1600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MN4 l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l81 lab=nr}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l82 lab=ztr}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MNC4 l=0.26u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l85 lab=vcn}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l86 lab=zr}
C {devices/lab_pin.sym} 1720 -10 0 0 {name=l87 lab=ztr}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MN5 l=0.26u w=0.75u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l90 lab=xr}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l91 lab=zr}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 440 0 0 {name=MP5 l=0.26u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l98 lab=xr}
C {devices/lab_pin.sym} 1720 410 0 0 {name=l99 lab=zpr}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 760 0 0 {name=MPC4 l=0.26u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l105 lab=vcp}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l106 lab=zpr}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l107 lab=zptr}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 920 0 0 {name=MP4 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 920 0 0 {name=l109 lab=vpc}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l110 lab=zptr}
C {devices/lab_pin.sym} 1720 890 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1720 920 0 0 {name=l112 lab=vdd}
T {A1: two 5-transistor OTAs in parallel, NMOS input
(upper window) and PMOS input (lower window), pairs
4/0.5, loads 2/0.5, tails 1/4 of Iref (slow on purpose).
Miller Cc 0.49 pF (18x18 MIM) with Rz 20 k (0.5x38.6
rppd, about 2/gm of MP4): phase margin >= 59 deg, 4-43 MHz.} 2200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l113 lab=xr}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l114 lab=a1}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l115 lab=ta}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l117 lab=vctrl}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l118 lab=vpc}
C {devices/lab_pin.sym} 2320 -10 0 0 {name=l119 lab=ta}
C {devices/lab_pin.sym} 2320 -40 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=MA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l121 lab=a1}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l122 lab=a1}
C {devices/lab_pin.sym} 2320 90 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 280 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 280 0 0 {name=l125 lab=a1}
C {devices/lab_pin.sym} 2320 310 0 0 {name=l126 lab=vpc}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 440 0 0 {name=MA5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 440 0 0 {name=l129 lab=nr}
C {devices/lab_pin.sym} 2320 410 0 0 {name=l130 lab=ta}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MA6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l133 lab=xr}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l134 lab=a2}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l135 lab=tap}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 760 0 0 {name=MA7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 2320 790 0 0 {name=l138 lab=vpc}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l139 lab=tap}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 920 0 0 {name=MA8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 920 0 0 {name=l141 lab=a2}
C {devices/lab_pin.sym} 2320 890 0 0 {name=l142 lab=a2}
C {devices/lab_pin.sym} 2320 950 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2320 920 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1080 0 0 {name=MA9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l145 lab=a2}
C {devices/lab_pin.sym} 2320 1050 0 0 {name=l146 lab=vpc}
C {devices/lab_pin.sym} 2320 1110 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2320 1080 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1240 0 0 {name=MA10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1240 0 0 {name=l149 lab=pr}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l150 lab=tap}
C {devices/lab_pin.sym} 2320 1210 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2320 1240 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2500 -40 0 0 {name=Cc model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l153 lab=vpc}
C {devices/lab_pin.sym} 2500 -10 0 0 {name=l154 lab=cz}
C {sg13g2_pr/rppd.sym} 2500 120 0 0 {name=Rz w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 90 0 0 {name=l155 lab=cz}
C {devices/lab_pin.sym} 2500 150 0 0 {name=l156 lab=xr}
T {A2: the dump follower, the same two halves with pairs 10/1
(random offset about 1 mV; systematic 0.5..9 mV over the window;
each mV between dump and vctrl costs about 0.8 ps of offset),
loads 4/2, tails 4/2 N and 4/1 P (Iref each: together they take Icp).
Cd 0.49 pF holds dump while one path alone is switched.} 2800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l157 lab=vctrl}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l158 lab=b1}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=l159 lab=tb}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -40 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -40 0 0 {name=l161 lab=dump}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l162 lab=dump}
C {devices/lab_pin.sym} 2920 -10 0 0 {name=l163 lab=tb}
C {devices/lab_pin.sym} 2920 -40 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 120 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 120 0 0 {name=l165 lab=b1}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l166 lab=b1}
C {devices/lab_pin.sym} 2920 90 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 280 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 280 0 0 {name=l169 lab=b1}
C {devices/lab_pin.sym} 2920 310 0 0 {name=l170 lab=dump}
C {devices/lab_pin.sym} 2920 250 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2920 280 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 440 0 0 {name=MB5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 440 0 0 {name=l173 lab=nr}
C {devices/lab_pin.sym} 2920 410 0 0 {name=l174 lab=tb}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2920 440 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 600 0 0 {name=MB6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l177 lab=vctrl}
C {devices/lab_pin.sym} 2920 630 0 0 {name=l178 lab=b2}
C {devices/lab_pin.sym} 2920 570 0 0 {name=l179 lab=tbp}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 760 0 0 {name=MB7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 760 0 0 {name=l181 lab=dump}
C {devices/lab_pin.sym} 2920 790 0 0 {name=l182 lab=dump}
C {devices/lab_pin.sym} 2920 730 0 0 {name=l183 lab=tbp}
C {devices/lab_pin.sym} 2920 760 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 920 0 0 {name=MB8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 920 0 0 {name=l185 lab=b2}
C {devices/lab_pin.sym} 2920 890 0 0 {name=l186 lab=b2}
C {devices/lab_pin.sym} 2920 950 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2920 920 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1080 0 0 {name=MB9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1080 0 0 {name=l189 lab=b2}
C {devices/lab_pin.sym} 2920 1050 0 0 {name=l190 lab=dump}
C {devices/lab_pin.sym} 2920 1110 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2920 1080 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1240 0 0 {name=MB10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1240 0 0 {name=l193 lab=pr}
C {devices/lab_pin.sym} 2920 1270 0 0 {name=l194 lab=tbp}
C {devices/lab_pin.sym} 2920 1210 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2920 1240 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3100 -40 0 0 {name=Cd model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l197 lab=dump}
C {devices/lab_pin.sym} 3100 -10 0 0 {name=l198 lab=vss}
T {Estimated wire loads: the switch nodes are local (2 fF),
dump runs to A2 and Cd (5 fF), vctrl to the filter (10 fF).} 600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 880 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 700 850 0 0 {name=l199 lab=zn}
C {devices/lab_pin.sym} 700 910 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 900 850 0 0 {name=l201 lab=zp}
C {devices/lab_pin.sym} 900 910 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 880 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l203 lab=dump}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 880 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l205 lab=vctrl}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l206 lab=vss}
