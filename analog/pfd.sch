v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector. ref sets the up flop, fdiv the dn flop (dynamic, D = 1).
When both are set, NAND + INV + RC + NOR pull rstb low and clear both flops; hold = 1 also holds rstb low (D3: a held loop pumps nothing).
The outputs are gated by rstb (up = qu AND rstb): the pulse ends when the reset starts, not after the flops clear.
Reset pulse on the drawn layout (benches/drawn/pfd.sp, coincident edges, the pump as load), up/dn: 221/220 ps tt, 274/280 ps ss_hot, 169/169 ps ff_cold. Complement: TG + INV on the true side matches INV + INV.} -100 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -480 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {devices/ipin.sym} -100 -450 0 0 {name=p2 lab=fdiv sim_pinnumber=2}
C {devices/ipin.sym} -100 -420 0 0 {name=p3 lab=hold sim_pinnumber=3}
C {devices/opin.sym} -100 -390 0 0 {name=p4 lab=up sim_pinnumber=4}
C {devices/opin.sym} -100 -360 0 0 {name=p5 lab=upb sim_pinnumber=5}
C {devices/opin.sym} -100 -330 0 0 {name=p6 lab=dn sim_pinnumber=6}
C {devices/opin.sym} -100 -300 0 0 {name=p7 lab=dnb sim_pinnumber=7}
C {devices/iopin.sym} -100 -270 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -100 -240 0 0 {name=p9 lab=vss sim_pinnumber=9}
T {Flops (D = 1), dynamic: A is armed (precharged) while the input is low and cleared by rst.
B falls at the input's rising edge when A is armed, and rises again when rst clears A.
A series PMOS on rst keeps the precharge off during a reset, so an input that is low then
cannot fight the clear. Stacks 1 um, PMOS 0.84 um; q inverters 0.74/1.12 um drive two NAND2s.
rst (INV_1 from rstb) drives the four reset gates.} -1600 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -420 0 0 {name=MFUA1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1520 -420 0 0 {name=lq1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -1480 -450 0 0 {name=lq2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -390 0 0 {name=lq3 sig_type=std_logic lab=fua1}
C {devices/lab_pin.sym} -1480 -420 0 0 {name=lq4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -420 0 0 {name=MFUA2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1360 -420 0 0 {name=lq5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1320 -450 0 0 {name=lq6 sig_type=std_logic lab=fua1}
C {devices/lab_pin.sym} -1320 -390 0 0 {name=lq7 sig_type=std_logic lab=fua}
C {devices/lab_pin.sym} -1320 -420 0 0 {name=lq8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -420 0 0 {name=MFUA3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 -420 0 0 {name=lq9 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1160 -450 0 0 {name=lq10 sig_type=std_logic lab=fua}
C {devices/lab_pin.sym} -1160 -390 0 0 {name=lq11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1160 -420 0 0 {name=lq12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -420 0 0 {name=MFUB1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1040 -420 0 0 {name=lq13 sig_type=std_logic lab=fua}
C {devices/lab_pin.sym} -1000 -450 0 0 {name=lq14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1000 -390 0 0 {name=lq15 sig_type=std_logic lab=fub}
C {devices/lab_pin.sym} -1000 -420 0 0 {name=lq16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -420 0 0 {name=MFUB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -420 0 0 {name=lq17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -840 -450 0 0 {name=lq18 sig_type=std_logic lab=fub}
C {devices/lab_pin.sym} -840 -390 0 0 {name=lq19 sig_type=std_logic lab=fub1}
C {devices/lab_pin.sym} -840 -420 0 0 {name=lq20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -420 0 0 {name=MFUB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -420 0 0 {name=lq21 sig_type=std_logic lab=fua}
C {devices/lab_pin.sym} -680 -450 0 0 {name=lq22 sig_type=std_logic lab=fub1}
C {devices/lab_pin.sym} -680 -390 0 0 {name=lq23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 -420 0 0 {name=lq24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -420 0 0 {name=MFUQP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -560 -420 0 0 {name=lq25 sig_type=std_logic lab=fub}
C {devices/lab_pin.sym} -520 -450 0 0 {name=lq26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -390 0 0 {name=lq27 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -520 -420 0 0 {name=lq28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -420 0 0 {name=MFUQN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -420 0 0 {name=lq29 sig_type=std_logic lab=fub}
C {devices/lab_pin.sym} -360 -450 0 0 {name=lq30 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -360 -390 0 0 {name=lq31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 -420 0 0 {name=lq32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -220 0 0 {name=MFDA1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1520 -220 0 0 {name=lq33 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} -1480 -250 0 0 {name=lq34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -190 0 0 {name=lq35 sig_type=std_logic lab=fda1}
C {devices/lab_pin.sym} -1480 -220 0 0 {name=lq36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -220 0 0 {name=MFDA2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1360 -220 0 0 {name=lq37 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1320 -250 0 0 {name=lq38 sig_type=std_logic lab=fda1}
C {devices/lab_pin.sym} -1320 -190 0 0 {name=lq39 sig_type=std_logic lab=fda}
C {devices/lab_pin.sym} -1320 -220 0 0 {name=lq40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -220 0 0 {name=MFDA3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 -220 0 0 {name=lq41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1160 -250 0 0 {name=lq42 sig_type=std_logic lab=fda}
C {devices/lab_pin.sym} -1160 -190 0 0 {name=lq43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1160 -220 0 0 {name=lq44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -220 0 0 {name=MFDB1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1040 -220 0 0 {name=lq45 sig_type=std_logic lab=fda}
C {devices/lab_pin.sym} -1000 -250 0 0 {name=lq46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1000 -190 0 0 {name=lq47 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} -1000 -220 0 0 {name=lq48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -220 0 0 {name=MFDB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -220 0 0 {name=lq49 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} -840 -250 0 0 {name=lq50 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} -840 -190 0 0 {name=lq51 sig_type=std_logic lab=fdb1}
C {devices/lab_pin.sym} -840 -220 0 0 {name=lq52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -220 0 0 {name=MFDB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -220 0 0 {name=lq53 sig_type=std_logic lab=fda}
C {devices/lab_pin.sym} -680 -250 0 0 {name=lq54 sig_type=std_logic lab=fdb1}
C {devices/lab_pin.sym} -680 -190 0 0 {name=lq55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 -220 0 0 {name=lq56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -220 0 0 {name=MFDQP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -560 -220 0 0 {name=lq57 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} -520 -250 0 0 {name=lq58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -190 0 0 {name=lq59 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} -520 -220 0 0 {name=lq60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -220 0 0 {name=MFDQN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -220 0 0 {name=lq61 sig_type=std_logic lab=fdb}
C {devices/lab_pin.sym} -360 -250 0 0 {name=lq62 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} -360 -190 0 0 {name=lq63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 -220 0 0 {name=lq64 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 -60 0 0 {name=xir VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -940 -60 0 0 {name=lr65 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -860 -60 0 0 {name=lr66 sig_type=std_logic lab=rst}
T {Reset delay: NAND + INV_2 (drives the RC) + RC + NOR_2 (drives rstb fast).
RD 4.25 kOhm rppd into MC (0.74x0.34 um NMOS gate) and about 6 fF of drawn wiring: the RC part varies
about 1.3:1 over corners (rppd up, gate cap down at ss) against 2:1 for gates,
so the pulse on the extraction stays in 150-300 ps at every corner.} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -400 0 0 {name=xna VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 440 -420 0 0 {name=l11 lab=qu}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l12 lab=qd}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l13 lab=bothb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 -300 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 -300 0 0 {name=l14 lab=bothb}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l15 lab=d0}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RD w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l16 lab=d0}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l17 lab=dr}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MC l=0.34u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l18 lab=dr}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l21 lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 500 -180 0 0 {name=xnor VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 440 -200 0 0 {name=l22 lab=dr}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l23 lab=hold}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l24 lab=rstb}
T {Outputs: up = qu AND rstb. True: NAND, TG, INV_2; complement: NAND, INV_1, INV_2.
TG 0.74/1.12 um (always on) matches INV_1's delay: edges aligned within 7 ps.
INV_2 drives the pump's switch gates (up to 20 fF) in about 60 ps.} 840 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -420 0 0 {name=xgu VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 840 -440 0 0 {name=l25 lab=qu}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l26 lab=rstb}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l27 lab=nu}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=MTUN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l29 lab=nu}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l30 lab=ut}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -340 0 0 {name=MTUP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l33 lab=nu}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l34 lab=ut}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l35 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 -340 0 0 {name=xiu VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 -340 0 0 {name=l36 lab=ut}
C {devices/lab_pin.sym} 1290 -340 0 0 {name=l37 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -460 0 0 {name=xiua VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 -460 0 0 {name=l38 lab=nu}
C {devices/lab_pin.sym} 1040 -460 0 0 {name=l39 lab=ua}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 -460 0 0 {name=xiub VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 -460 0 0 {name=l40 lab=ua}
C {devices/lab_pin.sym} 1290 -460 0 0 {name=l41 lab=upb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -120 0 0 {name=xgd VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 840 -140 0 0 {name=l42 lab=qd}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l43 lab=rstb}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l44 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=MTDN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l46 lab=nd}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l47 lab=dt}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MTDP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l50 lab=nd}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l51 lab=dt}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l52 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 -40 0 0 {name=xid VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 -40 0 0 {name=l53 lab=dt}
C {devices/lab_pin.sym} 1290 -40 0 0 {name=l54 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -160 0 0 {name=xida VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 -160 0 0 {name=l55 lab=nd}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l56 lab=da}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1250 -160 0 0 {name=xidb VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 -160 0 0 {name=l57 lab=da}
C {devices/lab_pin.sym} 1290 -160 0 0 {name=l58 lab=dnb}
