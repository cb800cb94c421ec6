v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: Vaucher chain of three TSPC 2/3 cells, N = 8 + 4 p2 + 2 p1 + p0 (8..15).
Each cell's mo = fo.lo tells the one before it to swallow once a division cycle; the last cell's mi is high.
fdiv = mo of the first cell: one pulse of one ckd period per division cycle, its edges one gate after f1's.
No reset: every state of the three cells returns to the count within one division cycle.} -40 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 -220 0 0 {name=p1 lab=ckd sim_pinnumber=1}
C {devices/ipin.sym} -40 -190 0 0 {name=p2 lab=p0 sim_pinnumber=2}
C {devices/ipin.sym} -40 -160 0 0 {name=p3 lab=p1 sim_pinnumber=3}
C {devices/ipin.sym} -40 -130 0 0 {name=p4 lab=p2 sim_pinnumber=4}
C {devices/opin.sym} 60 -220 0 0 {name=p5 lab=fdiv sim_pinnumber=5}
C {devices/iopin.sym} 60 -190 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} 60 -160 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {first cell: full input rate, weight 1} 80 -50 0 0 0.2 0.2 {}
C {div23.sym} 200 40 0 0 {name=x1}
C {devices/lab_pin.sym} 50 10 0 0 {name=l1 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 50 30 0 0 {name=l2 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 50 50 0 0 {name=l3 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 50 70 0 0 {name=l4 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 350 10 0 0 {name=l5 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 350 30 0 0 {name=l6 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 350 50 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 70 0 0 {name=l8 sig_type=std_logic lab=vss}
T {second cell: weight 2, its mi is the last cell's fo} 80 150 0 0 0.2 0.2 {}
C {div23.sym} 200 240 0 0 {name=x2}
C {devices/lab_pin.sym} 50 210 0 0 {name=l9 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 50 230 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 50 250 0 0 {name=l11 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 50 270 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 210 0 0 {name=l13 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 350 230 0 0 {name=l14 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 350 250 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 270 0 0 {name=l16 sig_type=std_logic lab=vss}
T {last cell: weight 4} 80 350 0 0 0.2 0.2 {}
C {div23e.sym} 200 440 0 0 {name=x3}
C {devices/lab_pin.sym} 50 410 0 0 {name=l17 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 50 430 0 0 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 350 410 0 0 {name=l19 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 350 430 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 450 0 0 {name=l21 sig_type=std_logic lab=vss}
T {fdiv = f1.l1: NAND 1/1 um then inverter 2/1 um, which keeps the PFD flip-flop's
clock (about 3 fF) and 10 fF of wire off f1 and l1} 500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 40 0 0 {name=l22 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 580 10 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 70 0 0 {name=l24 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} 580 40 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l26 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 720 10 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 70 0 0 {name=l28 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} 720 40 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 160 0 0 {name=l30 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 580 130 0 0 {name=l31 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} 580 190 0 0 {name=l32 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 580 160 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 0 {name=l34 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l35 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 580 310 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 40 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 40 0 0 {name=l38 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} 880 10 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 70 0 0 {name=l40 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} 880 40 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 160 0 0 {name=l42 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} 880 130 0 0 {name=l43 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} 880 190 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 160 0 0 {name=l45 sig_type=std_logic lab=vss}
T {wire load: fdiv runs to the PFD (10 fF)} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 70 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l46 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l47 sig_type=std_logic lab=vss}
