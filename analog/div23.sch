v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: Vaucher 2/3 cell in TSPC, two rising-edge flip-flops on ck and one latch on fo.
A (the toggle, fo = A): A+ = NOR(A,B). B (the swallow): B+ = A.L.p. L holds mi = fi.li (the next cell's A and L)
while fo is high and follows it while fo is low, so mo = fo.lo is high for exactly the A-high cycle that
follows a division cycle of the next cell: the old third flip-flop's mo+ = mi./A./B, one ck cycle wide.
Divides by 3 once a division cycle when mi = 1 and p = 1, else by 2; B reads p at the edge that ends mo.} -40 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 -280 0 0 {name=p1 lab=ck sim_pinnumber=1}
C {devices/ipin.sym} -40 -250 0 0 {name=p2 lab=p sim_pinnumber=2}
C {devices/ipin.sym} -40 -220 0 0 {name=p3 lab=fi sim_pinnumber=3}
C {devices/ipin.sym} -40 -190 0 0 {name=p4 lab=li sim_pinnumber=4}
C {devices/opin.sym} 60 -280 0 0 {name=p5 lab=fo sim_pinnumber=5}
C {devices/opin.sym} 60 -250 0 0 {name=p6 lab=lo sim_pinnumber=6}
C {devices/iopin.sym} 60 -220 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {devices/iopin.sym} 60 -190 0 0 {name=p8 lab=vss sim_pinnumber=8}
T {Flip-flop A. Stage 1: a1 = NAND(ab,bb) while ck is low; N 1.2 um (two in series), P 0.9 um,
clocked P 1.8 um (it carries both branches). Stage 2: N 1.2 um, P 0.9 um. Stage 3 (ab) P 1.5, N 1.8 um:
it drives the fo inverter, whose delay sets how late B's stage 1 sees fo fall in the swallowed cycle.
fo inverter 3/2 um: fo drives the next cell's clock, L's clock, B, the previous cell's L (about 20 fF).} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MA1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 30 0 0 {name=l3 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 120 0 0 {name=MA2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 120 0 0 {name=l5 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 80 90 0 0 {name=l6 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 80 150 0 0 {name=l7 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 80 120 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MA3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l9 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 220 90 0 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 220 150 0 0 {name=l11 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 220 120 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 240 0 0 {name=MA4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 240 0 0 {name=l13 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 80 210 0 0 {name=l14 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 80 270 0 0 {name=l15 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 80 240 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 360 0 0 {name=MA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 360 0 0 {name=l17 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 80 330 0 0 {name=l18 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 80 390 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MA6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 0 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 30 0 0 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=MA7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 120 0 0 {name=l25 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 90 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l27 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 380 120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=MA8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 240 0 0 {name=l29 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 210 0 0 {name=l30 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 380 270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MA9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l35 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 540 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MA10 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l37 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 90 0 0 {name=l38 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 540 150 0 0 {name=l39 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 540 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MA11 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 240 0 0 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 210 0 0 {name=l42 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l45 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l47 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 720 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 120 0 0 {name=l49 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 90 0 0 {name=l50 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 720 150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 120 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Flip-flop B. Stage 1: a2 = NAND3(lo,fo,p); three N in series at 1.8 um. Clocked P 2.4 um and the
fo P 1.5 um: at the end of the swallowed cycle only fo's P pulls a2 up, and it must do so in the
second half of that cycle at ss_hot. Stages 2 and 3 as A's (N 1.2, P 0.9 um); bb goes only to A.} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=MB1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 600 0 0 {name=l53 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 80 570 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 630 0 0 {name=l55 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 720 0 0 {name=MB2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l57 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 80 690 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 750 0 0 {name=l59 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l61 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 220 690 0 0 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 750 0 0 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 720 0 0 {name=MB4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l65 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 360 690 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 360 750 0 0 {name=l67 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 360 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 840 0 0 {name=MB5 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 840 0 0 {name=l69 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 80 810 0 0 {name=l70 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 870 0 0 {name=l71 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 80 840 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 960 0 0 {name=MB6 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 960 0 0 {name=l73 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 930 0 0 {name=l74 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 80 990 0 0 {name=l75 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 80 960 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1080 0 0 {name=MB7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l77 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l78 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 80 1110 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MB8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l81 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 570 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 630 0 0 {name=l83 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MB9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 720 0 0 {name=l85 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 690 0 0 {name=l86 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 750 0 0 {name=l87 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 520 720 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MB10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 840 0 0 {name=l89 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 810 0 0 {name=l90 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 520 870 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 840 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MB11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 600 0 0 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 570 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 630 0 0 {name=l95 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MB12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 720 0 0 {name=l97 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 680 690 0 0 {name=l98 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 680 750 0 0 {name=l99 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 680 720 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 840 0 0 {name=MB13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 840 0 0 {name=l101 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 810 0 0 {name=l102 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 680 870 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 840 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Latch L: a clocked NAND of fi and li (P on fo, N on ab) holds lb while A is high, so mi is read
at A's rising edge, before the next cell (clocked by fo) changes it. Static while open, so lo has no
precharge glitch. Stack devices 1.2 um, clocked P 1.8 um (both branches); lo inverter 0.9/0.6 um drives
B, the previous cell's L and, in the first cell, the fdiv gate (about 6 fF).} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1320 0 0 {name=ML1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1320 0 0 {name=l105 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 1290 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l107 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 80 1320 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1440 0 0 {name=ML2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l109 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 80 1410 0 0 {name=l110 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 80 1470 0 0 {name=l111 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=ML3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l113 sig_type=std_logic lab=li}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l114 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l115 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1560 0 0 {name=ML4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1560 0 0 {name=l117 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 80 1530 0 0 {name=l118 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 80 1590 0 0 {name=l119 sig_type=std_logic lab=n1l}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1680 0 0 {name=ML5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l121 sig_type=std_logic lab=li}
C {devices/lab_pin.sym} 80 1650 0 0 {name=l122 sig_type=std_logic lab=n1l}
C {devices/lab_pin.sym} 80 1710 0 0 {name=l123 sig_type=std_logic lab=n2l}
C {devices/lab_pin.sym} 80 1680 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1800 0 0 {name=ML6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l125 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 80 1770 0 0 {name=l126 sig_type=std_logic lab=n2l}
C {devices/lab_pin.sym} 80 1830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1320 0 0 {name=ML7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l129 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 380 1290 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l131 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1440 0 0 {name=ML8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l133 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 380 1410 0 0 {name=l134 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l136 sig_type=std_logic lab=vss}
