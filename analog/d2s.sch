v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: ring outputs (vdd to vctrl) to a CMOS clock. Each side is AC-coupled into an inverter biased at its own threshold,
so the ring's common mode and swing do not move the switching point; ckd is ungated (divider), ck passes a retimed clock gate.} -40 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 -240 0 0 {name=p1 lab=ckp sim_pinnumber=1}
C {devices/ipin.sym} -40 -210 0 0 {name=p2 lab=ckn sim_pinnumber=2}
C {devices/ipin.sym} -40 -180 0 0 {name=p3 lab=clk_en sim_pinnumber=3}
C {devices/ipin.sym} -40 -150 0 0 {name=p4 lab=en sim_pinnumber=4}
C {devices/opin.sym} 60 -240 0 0 {name=p5 lab=ck sim_pinnumber=5}
C {devices/opin.sym} 60 -210 0 0 {name=p6 lab=ckd sim_pinnumber=6}
C {devices/iopin.sym} 60 -180 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {devices/iopin.sym} 60 -150 0 0 {name=p8 lab=vss sim_pinnumber=8}
T {coupling 7 x 7 um MIM (about 75 fF): stage 1 and 10 fF of wiring on xp still leave
70 % of the swing at the gate} 200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -180 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l1 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l2 sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cmim.sym} 360 -180 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l3 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l4 sig_type=std_logic lab=xn}
T {vb decoupling, 5 x 5 um (38 fF):
keeps the bias quiet} 480 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -180 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l5 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
T {Bias resistors: rhigh 0.5 x 10 um, 3 bends, about 125 kOhm (linear: a MOS
pseudo-resistor rectifies the swing and walked the duty from 49 to 58 %);
RC with 75 fF about 9 ns: corner 17 MHz, far below 400 MHz.
Biased from vb, not from the own output, so the duty does not servo the bias} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 80 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 60 50 0 0 {name=l8 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 60 110 0 0 {name=l9 sig_type=std_logic lab=vb}
C {sg13g2_pr/rhigh.sym} 220 80 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 220 50 0 0 {name=l12 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 110 0 0 {name=l13 sig_type=std_logic lab=vb}
T {threshold replica: vb at the inverters' own switching point. N 0.44 um (P/N 1.4, not
stage 1's 2) centres ckd over the corners; ckd moves by about 2 % for each 0.01 um} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 90 0 0 {name=l17 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 60 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M4 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 160 0 0 {name=l19 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 130 0 0 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 190 0 0 {name=l21 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 420 160 0 0 {name=l22 sig_type=std_logic lab=vss}
T {stage 1: 1.6/3.2 um, to drive stage 2 and 8 fF of wiring within a
quarter period at 4.2 GHz} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 320 0 0 {name=M5 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 320 0 0 {name=l23 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 290 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l25 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 420 0 0 {name=M6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 420 0 0 {name=l27 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 390 0 0 {name=l28 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 80 450 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 420 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 320 0 0 {name=M7 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 320 0 0 {name=l31 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 240 290 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 350 0 0 {name=l33 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 240 320 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 420 0 0 {name=M8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 0 {name=l35 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 240 390 0 0 {name=l36 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 240 450 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 420 0 0 {name=l38 sig_type=std_logic lab=vss}
T {stage 2: 2/4 um into stage 3, the pair and 15 fF of wiring} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 320 0 0 {name=l39 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 420 290 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 350 0 0 {name=l41 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 420 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 420 0 0 {name=l43 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 420 390 0 0 {name=l44 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 420 450 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 420 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 320 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l47 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 580 290 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l49 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 580 320 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 420 0 0 {name=l51 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 580 390 0 0 {name=l52 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 580 450 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 420 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cross-coupled pair 0.5/1 um, a quarter of stage 2: keeps zp, zn complementary} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 320 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l55 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 760 290 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 350 0 0 {name=l57 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 760 320 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 420 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 0 {name=l59 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 760 390 0 0 {name=l60 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 760 450 0 0 {name=l61 sig_type=std_logic lab=zs}
C {devices/lab_pin.sym} 760 420 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 320 0 0 {name=l63 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 920 290 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 350 0 0 {name=l65 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 320 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 420 0 0 {name=l67 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 920 390 0 0 {name=l68 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 450 0 0 {name=l69 sig_type=std_logic lab=zs}
C {devices/lab_pin.sym} 920 420 0 0 {name=l70 sig_type=std_logic lab=vss}
T {ckd driver 1.5/3 um: the divider's first cell and its wire} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 620 0 0 {name=M17 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 620 0 0 {name=l71 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 80 590 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 650 0 0 {name=l73 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 80 620 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 720 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l75 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 80 690 0 0 {name=l76 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 80 750 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 720 0 0 {name=l78 sig_type=std_logic lab=vss}
T {gate clock 3/6 um: two flip-flops, lgcp, o21ai and about 30 fF of wire} 220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 620 0 0 {name=M19 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 620 0 0 {name=l79 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 280 590 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 650 0 0 {name=l81 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 280 620 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=M20 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 720 0 0 {name=l83 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 280 690 0 0 {name=l84 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 280 750 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 720 0 0 {name=l86 sig_type=std_logic lab=vss}
T {dummy 4.5/9 um on wp: the load of the ckd and gate clock drivers on wn} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 620 0 0 {name=M21 l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 620 0 0 {name=l87 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 480 590 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 650 0 0 {name=l89 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 480 620 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 720 0 0 {name=M22 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 720 0 0 {name=l91 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 480 690 0 0 {name=l92 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 480 750 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 720 0 0 {name=l94 sig_type=std_logic lab=vss}
T {clk_en retimed by two flip-flops (TSPC, below) on the gate's own clock (metastability); en = 0 clears
the first at once and the second while clkg is high, so q2 never falls just before a clkg rise,
when the lgcp latch closes (that race gave runts, see the note). Once the delayed en has fallen the ring
has stopped, so q2 is cleared in either phase: rb2 = en | (!clkg & end)} 0 800 0 0 0.2 0.2 {}
T {Flip-flops: TSPC, rising edge, active-low reset rb (pulls qb high, opens the last stack).
Stage 1 P 0.6 / N 0.42 um, stages 2 and 3 N 0.6 um (three in series on the last), clocked P 0.6 um.
Keeper 0.22/0.5 um on qb: with the clock stopped low, qb would float and leak q towards 1,
which would open the gate at the ring's start.} -40 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 1800 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 1800 0 0 {name=lt1 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} -20 1770 0 0 {name=lt2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1830 0 0 {name=lt3 sig_type=std_logic lab=f1s1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lt4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1800 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1800 0 0 {name=lt5 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 140 1770 0 0 {name=lt6 sig_type=std_logic lab=f1s1}
C {devices/lab_pin.sym} 140 1830 0 0 {name=lt7 sig_type=std_logic lab=f1x}
C {devices/lab_pin.sym} 140 1800 0 0 {name=lt8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1800 0 0 {name=MR3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1800 0 0 {name=lt9 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 300 1770 0 0 {name=lt10 sig_type=std_logic lab=f1x}
C {devices/lab_pin.sym} 300 1830 0 0 {name=lt11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1800 0 0 {name=lt12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=MR4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1800 0 0 {name=lt13 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 460 1770 0 0 {name=lt14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1830 0 0 {name=lt15 sig_type=std_logic lab=f1y}
C {devices/lab_pin.sym} 460 1800 0 0 {name=lt16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MR5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1800 0 0 {name=lt17 sig_type=std_logic lab=f1x}
C {devices/lab_pin.sym} 620 1770 0 0 {name=lt18 sig_type=std_logic lab=f1y}
C {devices/lab_pin.sym} 620 1830 0 0 {name=lt19 sig_type=std_logic lab=f1s2}
C {devices/lab_pin.sym} 620 1800 0 0 {name=lt20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1800 0 0 {name=MR6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1800 0 0 {name=lt21 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 780 1770 0 0 {name=lt22 sig_type=std_logic lab=f1s2}
C {devices/lab_pin.sym} 780 1830 0 0 {name=lt23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=lt24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1800 0 0 {name=MR7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 1800 0 0 {name=lt25 sig_type=std_logic lab=f1y}
C {devices/lab_pin.sym} 940 1770 0 0 {name=lt26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1830 0 0 {name=lt27 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 940 1800 0 0 {name=lt28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MR8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=lt29 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=lt30 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=lt31 sig_type=std_logic lab=f1s3}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=lt32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1800 0 0 {name=MR9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=lt33 sig_type=std_logic lab=f1y}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=lt34 sig_type=std_logic lab=f1s3}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=lt35 sig_type=std_logic lab=f1s4}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=lt36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MR10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=lt37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=lt38 sig_type=std_logic lab=f1s4}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=lt39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=lt40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MR11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=lt41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=lt42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=lt43 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lt44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1800 0 0 {name=MR12 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=lt45 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1740 1770 0 0 {name=lt46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1830 0 0 {name=lt47 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=lt48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1800 0 0 {name=MR13 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 1800 0 0 {name=lt49 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 1900 1770 0 0 {name=lt50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1830 0 0 {name=lt51 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=lt52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1800 0 0 {name=MR14 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=lt53 sig_type=std_logic lab=f1qb}
C {devices/lab_pin.sym} 2060 1770 0 0 {name=lt54 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2060 1830 0 0 {name=lt55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=lt56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 2000 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2000 0 0 {name=lt57 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 1970 0 0 {name=lt58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2030 0 0 {name=lt59 sig_type=std_logic lab=f2s1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lt60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2000 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 2000 0 0 {name=lt61 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 140 1970 0 0 {name=lt62 sig_type=std_logic lab=f2s1}
C {devices/lab_pin.sym} 140 2030 0 0 {name=lt63 sig_type=std_logic lab=f2x}
C {devices/lab_pin.sym} 140 2000 0 0 {name=lt64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2000 0 0 {name=MS3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2000 0 0 {name=lt65 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=lt66 sig_type=std_logic lab=f2x}
C {devices/lab_pin.sym} 300 2030 0 0 {name=lt67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 2000 0 0 {name=lt68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2000 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2000 0 0 {name=lt69 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 460 1970 0 0 {name=lt70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 2030 0 0 {name=lt71 sig_type=std_logic lab=f2y}
C {devices/lab_pin.sym} 460 2000 0 0 {name=lt72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2000 0 0 {name=lt73 sig_type=std_logic lab=f2x}
C {devices/lab_pin.sym} 620 1970 0 0 {name=lt74 sig_type=std_logic lab=f2y}
C {devices/lab_pin.sym} 620 2030 0 0 {name=lt75 sig_type=std_logic lab=f2s2}
C {devices/lab_pin.sym} 620 2000 0 0 {name=lt76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2000 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2000 0 0 {name=lt77 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 780 1970 0 0 {name=lt78 sig_type=std_logic lab=f2s2}
C {devices/lab_pin.sym} 780 2030 0 0 {name=lt79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2000 0 0 {name=lt80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2000 0 0 {name=MS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 2000 0 0 {name=lt81 sig_type=std_logic lab=f2y}
C {devices/lab_pin.sym} 940 1970 0 0 {name=lt82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 2030 0 0 {name=lt83 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 940 2000 0 0 {name=lt84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2000 0 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=lt85 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=lt86 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=lt87 sig_type=std_logic lab=f2s3}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=lt88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MS9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=lt89 sig_type=std_logic lab=f2y}
C {devices/lab_pin.sym} 1260 1970 0 0 {name=lt90 sig_type=std_logic lab=f2s3}
C {devices/lab_pin.sym} 1260 2030 0 0 {name=lt91 sig_type=std_logic lab=f2s4}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=lt92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MS10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=lt93 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=lt94 sig_type=std_logic lab=f2s4}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=lt95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=lt96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2000 0 0 {name=MS11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=lt97 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1580 1970 0 0 {name=lt98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 2030 0 0 {name=lt99 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=lt100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2000 0 0 {name=MS12 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2000 0 0 {name=lt101 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1740 1970 0 0 {name=lt102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 2030 0 0 {name=lt103 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=lt104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2000 0 0 {name=MS13 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 2000 0 0 {name=lt105 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 1900 1970 0 0 {name=lt106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 2030 0 0 {name=lt107 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=lt108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2000 0 0 {name=MS14 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=lt109 sig_type=std_logic lab=f2qb}
C {devices/lab_pin.sym} 2060 1970 0 0 {name=lt110 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2060 2030 0 0 {name=lt111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 2000 0 0 {name=lt112 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 740 940 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 650 930 0 0 {name=l105 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 650 950 0 0 {name=l106 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 830 930 0 0 {name=l107 sig_type=std_logic lab=gclk}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1000 940 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 920 900 0 0 {name=l128 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 920 940 0 0 {name=l129 sig_type=std_logic lab=endb}
C {devices/lab_pin.sym} 920 980 0 0 {name=l131 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 940 0 0 {name=l130 sig_type=std_logic lab=rb2}
T {ck driver: 0.8/1, 1.5/3, 2/4 then 8/10 um for four buf_16 inputs and 20 fF of wire.
M35 and M36 sit beside the lgcp, since its weak GCLK into 14 fF of wire lost up to 9 % of duty at ff_cold.
M26 sets ck's duty, about 1 % lower for each 0.2 um of its 4 fingers} 0 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1120 0 0 {name=M23 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1120 0 0 {name=l108 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 80 1090 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1150 0 0 {name=l110 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1220 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1220 0 0 {name=l112 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 80 1190 0 0 {name=l113 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=M25 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l116 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 280 1090 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l118 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1220 0 0 {name=M26 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l120 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l121 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l123 sig_type=std_logic lab=vss}
T {wire loads: ck runs to four buffers (20 fF), ckd to the divider (5 fF)} 420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1150 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l124 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l126 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 600 1180 0 0 {name=l127 sig_type=std_logic lab=vss}
T {standby: vb to vdd (xp, xn rest high, clkg and ckd low); footer 2/0.13 under the replica} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=ldmpu0 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 620 30 0 0 {name=ldmpu1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 90 0 0 {name=ldmpu2 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 60 0 0 {name=ldmpu3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MFT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 160 0 0 {name=ldmft0 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 620 130 0 0 {name=ldmft1 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 620 190 0 0 {name=ldmft2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=ldmft3 sig_type=std_logic lab=vss}
T {delayed en: rises at once, falls about 100 ns after en (rhigh 408 kOhm, 340 fF), longer than the ring
takes to stop and the coupling to settle at every corner} -40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 2220 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2220 0 0 {name=ldmd10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -20 2190 0 0 {name=ldmd11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2250 0 0 {name=ldmd12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 2220 0 0 {name=ldmd13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2220 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 2220 0 0 {name=ldmd20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 140 2190 0 0 {name=ldmd21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 140 2250 0 0 {name=ldmd22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 2220 0 0 {name=ldmd23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2220 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2220 0 0 {name=ldmd30 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 300 2190 0 0 {name=ldmd31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 2250 0 0 {name=ldmd32 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 300 2220 0 0 {name=ldmd33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2220 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2220 0 0 {name=ldmd40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 2190 0 0 {name=ldmd41 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 460 2250 0 0 {name=ldmd42 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 460 2220 0 0 {name=ldmd43 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 2220 0 0 {name=RD w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2190 0 0 {name=ldrd0 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 600 2250 0 0 {name=ldrd1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 2220 0 0 {name=CD model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 2190 0 0 {name=ldcd0 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 760 2250 0 0 {name=ldcd1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2220 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 2220 0 0 {name=ldmd50 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 940 2190 0 0 {name=ldmd51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 2250 0 0 {name=ldmd52 sig_type=std_logic lab=endb}
C {devices/lab_pin.sym} 940 2220 0 0 {name=ldmd53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2220 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2220 0 0 {name=ldmd60 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 1100 2190 0 0 {name=ldmd61 sig_type=std_logic lab=endb}
C {devices/lab_pin.sym} 1100 2250 0 0 {name=ldmd62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2220 0 0 {name=ldmd63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2220 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=ldmd70 sig_type=std_logic lab=endb}
C {devices/lab_pin.sym} 1260 2190 0 0 {name=ldmd71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 2250 0 0 {name=ldmd72 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1260 2220 0 0 {name=ldmd73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2220 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 2220 0 0 {name=ldmd80 sig_type=std_logic lab=endb}
C {devices/lab_pin.sym} 1420 2190 0 0 {name=ldmd81 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1420 2250 0 0 {name=ldmd82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2220 0 0 {name=ldmd83 sig_type=std_logic lab=vss}
T {standby: with vb at vdd both z nodes rest high, so the pair's N side is footed (1/0.13) to stop it fighting stage 2} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=MFZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 420 0 0 {name=lmfz0 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1120 390 0 0 {name=lmfz1 sig_type=std_logic lab=zs}
C {devices/lab_pin.sym} 1120 450 0 0 {name=lmfz2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 420 0 0 {name=lmfz3 sig_type=std_logic lab=vss}
T {stage 3: 4/6 um, a buffer that keeps the drivers' gates and wiring off zp and zn.
N is wide for its P to make up for the standby footer in its source} 700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 620 0 0 {name=M27 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 0 {name=lm270 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 760 590 0 0 {name=lm271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 650 0 0 {name=lm272 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 760 620 0 0 {name=lm273 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 720 0 0 {name=M28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=lm280 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 760 690 0 0 {name=lm281 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 760 750 0 0 {name=lm282 sig_type=std_logic lab=wf}
C {devices/lab_pin.sym} 760 720 0 0 {name=lm283 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 620 0 0 {name=M29 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 620 0 0 {name=lm290 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 590 0 0 {name=lm291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 650 0 0 {name=lm292 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 920 620 0 0 {name=lm293 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 0 {name=lm300 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 690 0 0 {name=lm301 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 920 750 0 0 {name=lm302 sig_type=std_logic lab=wf}
C {devices/lab_pin.sym} 920 720 0 0 {name=lm303 sig_type=std_logic lab=vss}
T {cross-coupled pair 0.5/1 um on wn, wp: corrects the duty that stages 2 and 3 add} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 620 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 620 0 0 {name=lm310 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1120 590 0 0 {name=lm311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 650 0 0 {name=lm312 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1120 620 0 0 {name=lm313 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 720 0 0 {name=lm320 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1120 690 0 0 {name=lm321 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1120 750 0 0 {name=lm322 sig_type=std_logic lab=zs}
C {devices/lab_pin.sym} 1120 720 0 0 {name=lm323 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 620 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 620 0 0 {name=lm330 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1280 590 0 0 {name=lm331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 650 0 0 {name=lm332 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1280 620 0 0 {name=lm333 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 720 0 0 {name=lm340 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1280 690 0 0 {name=lm341 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1280 750 0 0 {name=lm342 sig_type=std_logic lab=zs}
C {devices/lab_pin.sym} 1280 720 0 0 {name=lm343 sig_type=std_logic lab=vss}
T {standby: stage 3 is footed (8/0.13) and wn, wp are pulled high, so clkg and ckd rest low as before} 1400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1120 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -360 1120 0 0 {name=lm350 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} -320 1090 0 0 {name=lm351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 1150 0 0 {name=lm352 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -320 1120 0 0 {name=lm353 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1220 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -360 1220 0 0 {name=lm360 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} -320 1190 0 0 {name=lm361 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -320 1250 0 0 {name=lm362 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 1220 0 0 {name=lm363 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1120 0 0 {name=M37 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -200 1120 0 0 {name=lm370 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -160 1090 0 0 {name=lm371 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 1150 0 0 {name=lm372 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -160 1120 0 0 {name=lm373 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1220 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -200 1220 0 0 {name=lm380 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -160 1190 0 0 {name=lm381 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -160 1250 0 0 {name=lm382 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 1220 0 0 {name=lm383 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 620 0 0 {name=MPW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 620 0 0 {name=lmpw10 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1460 590 0 0 {name=lmpw11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 650 0 0 {name=lmpw12 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1460 620 0 0 {name=lmpw13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=MPW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 620 0 0 {name=lmpw20 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1620 590 0 0 {name=lmpw21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 650 0 0 {name=lmpw22 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1620 620 0 0 {name=lmpw23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=MFW l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=lmfw0 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 1460 690 0 0 {name=lmfw1 sig_type=std_logic lab=wf}
C {devices/lab_pin.sym} 1460 750 0 0 {name=lmfw2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=lmfw3 sig_type=std_logic lab=vss}
