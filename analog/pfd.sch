v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector. ref sets the up flop, fdiv the dn flop (kit sg13g2_dfrbp_1, D = vdd).
When both are set, NAND + INV + RC + NOR pull rstb low and clear both flops; hold = 1 also holds rstb low (D3: a held loop pumps nothing).
The outputs are gated by rstb (up = qu AND rstb): the pulse ends when the reset starts, not after the flop's slow RESET-to-Q (about 270 ps at tt).
Reset pulse (coincident edges, 20 fF loads): 219 ps tt, 273 ps ss_hot, 174 ps ff_cold. Complement: TG + INV on the true side matches INV + INV.} -100 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -480 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {devices/ipin.sym} -100 -450 0 0 {name=p2 lab=fdiv sim_pinnumber=2}
C {devices/ipin.sym} -100 -420 0 0 {name=p3 lab=hold sim_pinnumber=3}
C {devices/opin.sym} -100 -390 0 0 {name=p4 lab=up sim_pinnumber=4}
C {devices/opin.sym} -100 -360 0 0 {name=p5 lab=upb sim_pinnumber=5}
C {devices/opin.sym} -100 -330 0 0 {name=p6 lab=dn sim_pinnumber=6}
C {devices/opin.sym} -100 -300 0 0 {name=p7 lab=dnb sim_pinnumber=7}
C {devices/iopin.sym} -100 -270 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -100 -240 0 0 {name=p9 lab=vss sim_pinnumber=9}
T {Flops: kit dfrbp_1 (D = 1), one shared reset.} 110 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -400 0 0 {name=xfu VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 110 -420 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 110 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 110 -380 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 290 -420 0 0 {name=l4 lab=qu}
C {devices/lab_pin.sym} 290 -400 0 0 {name=l5 lab=qub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -200 0 0 {name=xfd VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 110 -220 0 0 {name=l6 lab=fdiv}
C {devices/lab_pin.sym} 110 -200 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 110 -180 0 0 {name=l8 lab=rstb}
C {devices/lab_pin.sym} 290 -220 0 0 {name=l9 lab=qd}
C {devices/lab_pin.sym} 290 -200 0 0 {name=l10 lab=qdb}
T {Reset delay: NAND + INV_2 (drives the RC) + RC + NOR_2 (drives rstb fast).
RD 4.25 kOhm rppd into MC (1x1 um NMOS gate, about 10 fF): the RC part varies
about 1.3:1 over corners (rppd up, gate cap down at ss) against 2:1 for gates,
so the pulse stays in 150-300 ps at every corner.} 400 -520 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
