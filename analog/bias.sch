v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica-feedback bias: the amplifier sets vbn so that a copy of the ring cell's segment holds its output rep at vctrl
vbp is vctrl itself, through a pass gate
en = 0: reference and amplifier unpowered, vbn to vss, vbp to vdd} -600 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -560 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -700 -520 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -700 -480 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -700 -440 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -700 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p6 lab=vss}
T {en inverter: minimum size, static} -620 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -580 -230 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -170 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 0 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} -580 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 0 0 0 {name=l8 lab=vss}
T {reference: about 20 uA = (vdd - Vsg)/R, rppd 0.5u x 56u (about 29 kohm);
MR1 4u/0.5u (long: mirror matching); MRN cuts it and MRU parks pb at vdd when en = 0} -420 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=MR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} -380 -530 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=R1 w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l14 lab=ren}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l16 lab=ren}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MRU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 100 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} -380 70 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -380 130 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} -380 100 0 0 {name=l22 lab=vdd}
T {amplifier, stage 1: PMOS pair 8 x 12u/0.5u, bulk at its source (lower Vt: the inputs sit at 0.23-0.57 V),
moderate inversion, gm about 1.6 mS a side at 120 uA (tail MT 12 x 4u/0.5u from the 20 uA reference);
L = 0.5u for less excess (short-channel) and flicker noise; rppd loads 1u x 8u (2.15 kohm): gain about 3.3,
no mirror devices to add noise, and d1, d2 sit near 0.25 V so the pair stays saturated at a 0.23 V input} -220 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MT l=0.5u w=4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l25 lab=cs}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M1 l=0.5u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l27 lab=rep}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l28 lab=cs}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l30 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.5u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l31 lab=vctrl}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l32 lab=cs}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l34 lab=cs}
C {sg13g2_pr/rppd.sym} -180 -100 0 0 {name=RA w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=RB w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l37 lab=d2}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l38 lab=vss}
T {stage 2: current-mirror OTA driving vbn (the loop's dominant pole), its noise divided by stage 1's gain;
pair 12u/0.26u (bulk at source) at 30 uA a side (MT2 3 x 4u/0.5u); NMOS mirrors 6u/1u into 3u/1u (B = 1/2,
sets the loop gain with CV); PMOS mirror 2u/0.5u. d1 drives the side that pushes vbn down, d2 the side
that pulls it up: rep above vctrl raises vbn} -220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 400 0 0 {name=MT2 l=0.5u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 400 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} -180 370 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -180 430 0 0 {name=l41 lab=c2}
C {devices/lab_pin.sym} -180 400 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l43 lab=d2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l44 lab=c2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l45 lab=e1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l46 lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M10 l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l48 lab=c2}
C {devices/lab_pin.sym} 220 430 0 0 {name=l49 lab=e2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l50 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=e1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l52 lab=e1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M12 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l55 lab=e2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l56 lab=e2}
C {devices/lab_pin.sym} 220 630 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M13 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l125 lab=e1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M14 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l129 lab=e2}
C {devices/lab_pin.sym} 220 770 0 0 {name=l130 lab=e3}
C {devices/lab_pin.sym} 220 830 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l133 lab=e3}
C {devices/lab_pin.sym} 420 370 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l135 lab=e3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l137 lab=e3}
C {devices/lab_pin.sym} 420 570 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l139 lab=vbn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l140 lab=vdd}
T {vbn: MIM 45u x 45u (about 3 pF) sets the dominant pole. Without the vbp replica the loop's gain
is higher, and 1 pF peaked by 12.7 dB at ff_cold; 3 pF gives at most 1.3 dB there and still
tracks at 54 MHz or more in the lock region at ss_hot. It also holds vbn against gate kicks} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CV model=cap_cmim w=45.0e-6 l=45.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l60 lab=vss}
T {off state: vbn to vss, vbp to vdd} 380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l68 lab=vdd}
T {replica: twelve copies of one side of the ring cell's weight-1 segment, at the ring's lengths
its noise, referred to vctrl, is its current noise over its output conductance and falls as 1/sqrt(copies):
twelve hold it near 5 nV/rtHz at 32 MHz for about 0.6 mA at vpre} 580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MSR l=0.13u w=0.7u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l71 lab=sdr}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MDR l=0.26u w=0.7u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l73 lab=rep}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l74 lab=sdr}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l75 lab=rep}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MBR l=0.26u w=0.7u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l79 lab=rep}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MIR l=0.13u w=4.4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l82 lab=rep}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l83 lab=tr}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MTR l=0.26u w=1.4u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 620 70 0 0 {name=l86 lab=tr}
C {devices/lab_pin.sym} 620 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l88 lab=vss}
T {vbp pass gate: the ring's and the replica's load gates sit on the filter's vctrl; a buffered vbp
carried its own replica's noise into vbn and the ring} 980 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MVN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l141 lab=en}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l142 lab=vctrl}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l143 lab=vbp}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MVP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l145 lab=enb}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l146 lab=vctrl}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l147 lab=vbp}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l148 lab=vdd}
T {start-up: while vbn < about 0.3 V, MS2 is off, the weak MS1 (0.3u/8u, under 1 uA) holds sx high
and MS3 injects into vbn; in regulation (vbn >= 0.4 V) MS2 holds sx near vss and MS3 is off;
en = 0: MS1 off, MS4 holds sx low} 1380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MS1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l109 lab=enb}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l111 lab=sx}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l113 lab=vbn}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l114 lab=sx}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l118 lab=sx}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l121 lab=sx}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l124 lab=vss}
