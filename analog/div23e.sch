v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23e: the chain's last 2/3 cell, whose mi is always high: no latch, mo = fo.
A+ = NOR(A,B), B+ = A.p. Divides by 3 when p = 1, else by 2.} -40 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 -280 0 0 {name=p1 lab=ck sim_pinnumber=1}
C {devices/ipin.sym} -40 -250 0 0 {name=p2 lab=p sim_pinnumber=2}
C {devices/opin.sym} 60 -280 0 0 {name=p3 lab=fo sim_pinnumber=3}
C {devices/iopin.sym} 60 -250 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {devices/iopin.sym} 60 -220 0 0 {name=p5 lab=vss sim_pinnumber=5}
T {Flip-flop A as in div23 (stage 1 N 1.2, P 0.9, clocked P 1.8 um; stages 2 and 3 N 1.2, P 0.9 um).
fo inverter 1.8/1.2 um: fo drives the second cell's L and this cell's B (about 6 fF).} 0 -120 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MA9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l35 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 540 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MA10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l37 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 90 0 0 {name=l38 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 540 150 0 0 {name=l39 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 540 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MA11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 240 0 0 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 210 0 0 {name=l42 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MI1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l45 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l47 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 720 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MI2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 120 0 0 {name=l49 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 90 0 0 {name=l50 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 720 150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 120 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Flip-flop B. Stage 1: a2 = NAND(fo,p); N 1.2 um, P 0.9 um, clocked P 1.8 um. Stages 2 and 3 as A's.
At a quarter of the input rate at most, the smallest sizes of the first cell are enough.} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=MB1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 600 0 0 {name=l53 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 80 570 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 630 0 0 {name=l55 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 720 0 0 {name=MB2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l57 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 690 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 750 0 0 {name=l59 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MB3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l61 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 220 690 0 0 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 750 0 0 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 840 0 0 {name=MB4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 840 0 0 {name=l65 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 810 0 0 {name=l66 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 870 0 0 {name=l67 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 80 840 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 960 0 0 {name=MB5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 960 0 0 {name=l69 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 80 930 0 0 {name=l70 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 80 990 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 960 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MB6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l73 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 570 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 630 0 0 {name=l75 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MB7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 720 0 0 {name=l77 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 690 0 0 {name=l78 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 750 0 0 {name=l79 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 520 720 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MB8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 840 0 0 {name=l81 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 810 0 0 {name=l82 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 520 870 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 840 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MB9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 600 0 0 {name=l85 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 570 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 630 0 0 {name=l87 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MB10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 720 0 0 {name=l89 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 680 690 0 0 {name=l90 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 680 750 0 0 {name=l91 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 680 720 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 840 0 0 {name=MB11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 840 0 0 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 810 0 0 {name=l94 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 680 870 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 840 0 0 {name=l96 sig_type=std_logic lab=vss}
