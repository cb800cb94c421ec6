v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three symmetric-load differential cells (Maneatis), cell k drives k+1, cell 3 drives cell 1 crossed.
Each cell: NMOS pair + per side (load pair = diode PMOS || PMOS at vbp) + NMOS tail at vbn,
as a base segment of 1.5 units plus switched segments of 1, 2, 4 units (band code b = 4*band2+2*band1+band0);
a unit = 2 load devices a side + 2 tail devices, so a cell has 3+2b devices of each kind.
Every device below is four parallel copies (m = 4 x that count): four times the node charge and the noise
current at the same swing, bands and gain, so the ring's own phase noise is 6 dB below the first ring's.
Tail current and load conductance scale together with 1.5+b units: the swing stays vdd..vctrl in every band.
Base 1.5 units: band 0's slow end is below 512 MHz at ff 125 C while band 0 -> 1 (1.67:1) still overlaps >= 40 %.
Instance arrays [1:3] are the three cells; [2:0] are the segment switches of weights 4, 2, 1.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} -600 -460 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -600 -340 0 0 {name=p5 lab=band2}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=ckp}
C {devices/opin.sym} -600 -260 0 0 {name=p7 lab=ckn}
C {devices/iopin.sym} -600 -220 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p9 lab=vss}
T {loads, p side: 0.7u/0.26u devices (twice Lmin: flicker), m = 12 base, 8, 16, 32 segments (4 x 3, 2, 4, 8);
unit (4 x 2 devices) current 140-560 uA over the window at tt; diode and vbp devices equal (symmetric load)} -20 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MDp0[1:3] l=0.26u w=0.7u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 lab=sd0}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MDp1[1:3] l=0.26u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l6 lab=sd1}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MDp2[1:3] l=0.26u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l10 lab=sd2}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MDp4[1:3] l=0.26u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l14 lab=sd4}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l15 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MBp0[1:3] l=0.26u w=0.7u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l19 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MBp1[1:3] l=0.26u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l21 lab=vbp1}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l23 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MBp2[1:3] l=0.26u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l25 lab=vbp2}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l27 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MBp4[1:3] l=0.26u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l29 lab=vbp4}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l31 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l32 lab=vdd}
T {loads, n side: same as p side} -20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MDn0[1:3] l=0.26u w=0.7u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l33 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l34 lab=sd0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l35 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MDn1[1:3] l=0.26u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l37 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l38 lab=sd1}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l39 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MDn2[1:3] l=0.26u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l41 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l42 lab=sd2}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l43 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MDn4[1:3] l=0.26u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l45 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l46 lab=sd4}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l47 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MBn0[1:3] l=0.26u w=0.7u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l51 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MBn1[1:3] l=0.26u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l53 lab=vbp1}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l55 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MBn2[1:3] l=0.26u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l57 lab=vbp2}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l59 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MBn4[1:3] l=0.26u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l61 lab=vbp4}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l63 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vdd}
T {input pair: 4 x 24u/0.13u, minimum length for speed; wide so it carries
the 8.5 units of band 7 with little drop (tail keeps its headroom at the fast window end);
its gate capacitance is the fixed load that sets the band-to-band ratio and, with the
wire loads, the band plan (about 1.25x margin on 512 MHz and 1.75x on 960 MHz over all corners)} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA[1:3] l=0.13u w=24u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l65 lab=ckn,n1p,n2p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l66 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l67 lab=t1,t2,t3}
C {devices/lab_pin.sym} 20 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB[1:3] l=0.13u w=24u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l69 lab=ckp,n1n,n2n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l70 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l71 lab=t1,t2,t3}
C {devices/lab_pin.sym} 220 0 0 0 {name=l72 lab=vss}
T {tails: 1.4u/0.26u devices (twice Lmin: flicker), m = 12 base, 8, 16, 32 segments (4 x 3, 2, 4, 8),
sized for Vds about 0.15-0.2 V at the fast window end; segment gates switched} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT0[1:3] l=0.26u w=1.4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l74 lab=t1,t2,t3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT1[1:3] l=0.26u w=1.4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l77 lab=vbn1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l78 lab=t1,t2,t3}
C {devices/lab_pin.sym} 220 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MT2[1:3] l=0.26u w=1.4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l81 lab=vbn2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l82 lab=t1,t2,t3}
C {devices/lab_pin.sym} 420 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MT4[1:3] l=0.26u w=1.4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l85 lab=vbn4}
C {devices/lab_pin.sym} 620 170 0 0 {name=l86 lab=t1,t2,t3}
C {devices/lab_pin.sym} 620 230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l88 lab=vss}
T {segment switches, one set for each weight 4, 2, 1 ([2:0]), shared by the three cells:
inverter band -> bb; tail gates: transmission gate from vbn + pull-down (segment off = 0 A);
vbp-device gates: transmission gate from vbp + pull-up to vdd;
four minimum-size devices each: they carry only gate charge, and four times the first ring's gate load
settles through them as fast as before} -20 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MIP[2:0] l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l89 lab=band2,band1,band0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l91 lab=bb4,bb2,bb1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MIN[2:0] l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l93 lab=band2,band1,band0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l94 lab=bb4,bb2,bb1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MGN[2:0] l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l97 lab=band2,band1,band0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 420 530 0 0 {name=l99 lab=vbn4,vbn2,vbn1}
C {devices/lab_pin.sym} 420 500 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MGP[2:0] l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l101 lab=bb4,bb2,bb1}
C {devices/lab_pin.sym} 620 470 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 620 530 0 0 {name=l103 lab=vbn4,vbn2,vbn1}
C {devices/lab_pin.sym} 620 500 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MPD[2:0] l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 500 0 0 {name=l105 lab=bb4,bb2,bb1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l106 lab=vbn4,vbn2,vbn1}
C {devices/lab_pin.sym} 820 530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MHN[2:0] l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l109 lab=band2,band1,band0}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l111 lab=vbp4,vbp2,vbp1}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MHP[2:0] l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l113 lab=bb4,bb2,bb1}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l115 lab=vbp4,vbp2,vbp1}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPU[2:0] l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l117 lab=band2,band1,band0}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l119 lab=vbp4,vbp2,vbp1}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l120 lab=vdd}
T {diode-load source switches: 0.7u/0.13u (Vsg = vdd, about 20-30 mV drop) for each 0.7u diode device:
m = 6 x (devices of the segment) = 72 base, 48, 96, 192; the base one is always on, as is the replica's,
so every segment matches the replica} -20 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MS0 l=0.13u w=0.7u ng=1 m=72 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 690 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l123 lab=sd0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MS1 l=0.13u w=0.7u ng=1 m=48 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l125 lab=bb1}
C {devices/lab_pin.sym} 220 690 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 0 {name=l127 lab=sd1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MS2 l=0.13u w=0.7u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 720 0 0 {name=l129 lab=bb2}
C {devices/lab_pin.sym} 420 690 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l131 lab=sd2}
C {devices/lab_pin.sym} 420 720 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MS4 l=0.13u w=0.7u ng=1 m=192 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 720 0 0 {name=l133 lab=bb4}
C {devices/lab_pin.sym} 620 690 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l135 lab=sd4}
C {devices/lab_pin.sym} 620 720 0 0 {name=l136 lab=vdd}
T {wire loads (estimated routing): 140 fF on each ring node brings the schematic to about 0.7 of the bare ring;
80 fF on the vbn and vbp distribution and on each segment's gate nets, which run through the same three cells;
the node and distribution loads are four times the first ring's, whose devices now span four times the length} 780 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=CWP[1:3] model=cparasitic C=140f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 800 690 0 0 {name=l137 lab=n1p,n2p,ckp}
C {devices/lab_pin.sym} 800 750 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CWN[1:3] model=cparasitic C=140f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l139 lab=n1n,n2n,ckn}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=CWB1 model=cparasitic C=80f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 720 0 0 {name=CWB2 model=cparasitic C=80f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l143 lab=vbp}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=CWSN[2:0] model=cparasitic C=80f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l145 lab=vbn4,vbn2,vbn1}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 720 0 0 {name=CWSP[2:0] model=cparasitic C=80f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l147 lab=vbp4,vbp2,vbp1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l148 lab=vss}
