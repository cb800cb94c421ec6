v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_top: the analog macro of rollingrate. ref and fdiv meet at the tri-state PFD (hold ORed into its resets);
the differential pump (current mirrored from the ring's vbn) drives the filter (R + C1 with C2, returned to vdd);
the vco (replica bias + three-stage ring, band-switched) feeds d2s, whose ungated ckd clocks the divider
(N = 8 + p) and whose gated ck drives four sg13g2_buf_16 to clk_out0..3 (0.5 pF each in the benches).
Polarity: an up pulse (ref leads) lowers vctrl, and lower vctrl is faster.
win flags vctrl near either end of the window (near_lo, near_hi) for the logic, which re-runs band search.
ref reaches the PFD and win through its own input stage (refb). The divider's output (fdivo) stays inside:
a delay cell drives the PFD (fdivp) and a sg13g2_buf_8 drives the fdiv pin, so the pin's load does not
move the lock point.
en = 0 powers the macro down: the bias and ring, d2s from a delayed copy of en (which also clears the clock
gate in either phase of the stopped clock), and the ladder, whose taps then rest at vdd and turn off win's tails.} -700 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -160 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -700 -130 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -700 -100 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {devices/ipin.sym} -700 -70 0 0 {name=p4 lab=en sim_pinnumber=4}
C {devices/ipin.sym} -700 -40 0 0 {name=p5 lab=hold sim_pinnumber=5}
C {devices/ipin.sym} -700 -10 0 0 {name=p6 lab=band0 sim_pinnumber=6}
C {devices/ipin.sym} -700 20 0 0 {name=p7 lab=band1 sim_pinnumber=7}
C {devices/ipin.sym} -700 50 0 0 {name=p8 lab=band2 sim_pinnumber=8}
C {devices/ipin.sym} -700 80 0 0 {name=p9 lab=p0 sim_pinnumber=9}
C {devices/ipin.sym} -700 110 0 0 {name=p10 lab=p1 sim_pinnumber=10}
C {devices/ipin.sym} -700 140 0 0 {name=p11 lab=p2 sim_pinnumber=11}
C {devices/ipin.sym} -700 170 0 0 {name=p12 lab=clk_en sim_pinnumber=12}
C {devices/opin.sym} -600 -100 0 0 {name=p13 lab=fdiv sim_pinnumber=13}
C {devices/opin.sym} -600 -70 0 0 {name=p18 lab=near_lo sim_pinnumber=14}
C {devices/opin.sym} -600 -40 0 0 {name=p19 lab=near_hi sim_pinnumber=15}
C {devices/opin.sym} -600 -10 0 0 {name=p14 lab=clk_out0 sim_pinnumber=16}
C {devices/opin.sym} -600 20 0 0 {name=p15 lab=clk_out1 sim_pinnumber=17}
C {devices/opin.sym} -600 50 0 0 {name=p16 lab=clk_out2 sim_pinnumber=18}
C {devices/opin.sym} -600 80 0 0 {name=p17 lab=clk_out3 sim_pinnumber=19}
T {PFD: kit flip-flops, 200 ps reset delay} -110 -110 0 0 0.2 0.2 {}
C {pfd.sym} 0 0 0 0 {name=xpfd}
C {devices/lab_pin.sym} -150 -50 0 0 {name=l1 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l2 sig_type=std_logic lab=fdivp}
C {devices/lab_pin.sym} -150 -10 0 0 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l4 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l5 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 150 -10 0 1 {name=l6 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 150 10 0 1 {name=l7 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 150 30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 50 0 1 {name=l9 sig_type=std_logic lab=vss}
T {Pump: Icp about 24 uA at vpre at tt, a fixed fraction of the ring's tail (D5)} 490 -110 0 0 0.2 0.2 {}
C {cp.sym} 600 0 0 0 {name=xcp}
C {devices/lab_pin.sym} 450 -50 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l11 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 450 -10 0 0 {name=l12 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 450 10 0 0 {name=l13 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 450 30 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 450 50 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 750 -50 0 1 {name=l16 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 -10 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Filter: R 1.93k + C1 140 pF, C2 7.2 pF to vdd;
ladder gives vwlo, vpre, vwhi (window.spice), footed by en} 1090 -110 0 0 0.2 0.2 {}
C {lf.sym} 1200 0 0 0 {name=xlf}
C {devices/lab_pin.sym} 1050 -40 0 0 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1050 -20 0 0 {name=l80 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1350 -40 0 1 {name=l20 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1350 -20 0 1 {name=l21 sig_type=std_logic lab=vwlo}
C {devices/lab_pin.sym} 1350 0 0 1 {name=l22 sig_type=std_logic lab=vwhi}
C {devices/lab_pin.sym} 1350 20 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {vctrl route: pump, filter, win and the bias's input (macro extraction)} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -40 0 0 {name=Cw1 model=cparasitic C=21.3f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l25 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l26 sig_type=std_logic lab=vss}
T {VCO: replica bias + ring (bands 0..7)} 490 290 0 0 0.2 0.2 {}
C {vco.sym} 600 400 0 0 {name=xvco}
C {devices/lab_pin.sym} 450 350 0 0 {name=l27 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 450 370 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 450 390 0 0 {name=l29 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 450 410 0 0 {name=l30 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 450 430 0 0 {name=l31 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 750 350 0 1 {name=l32 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 750 370 0 1 {name=l33 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 750 390 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 750 410 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 750 430 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 450 0 1 {name=l37 sig_type=std_logic lab=vss}
T {d2s: ckd ungated to the divider, ck through the clock gate (D6)} 1090 310 0 0 0.2 0.2 {}
C {d2s.sym} 1200 400 0 0 {name=xd2s}
C {devices/lab_pin.sym} 1050 370 0 0 {name=l38 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1050 390 0 0 {name=l39 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1050 410 0 0 {name=l40 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1050 430 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1350 370 0 1 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1350 390 0 1 {name=l43 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1350 410 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 430 0 1 {name=l45 sig_type=std_logic lab=vss}
T {Divider: three TSPC 2/3 cells, N = 8 + p} -110 310 0 0 0.2 0.2 {}
C {div.sym} 0 400 0 0 {name=xdiv}
C {devices/lab_pin.sym} -150 370 0 0 {name=l46 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} -150 390 0 0 {name=l47 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} -150 410 0 0 {name=l48 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -150 430 0 0 {name=l49 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 150 370 0 1 {name=l50 sig_type=std_logic lab=fdivo}
C {devices/lab_pin.sym} 150 390 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 410 0 1 {name=l52 sig_type=std_logic lab=vss}
T {ckd route d2s -> divider (macro extraction)} 200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 620 0 0 {name=Cw2 model=cparasitic C=1.4f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 250 590 0 0 {name=l53 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 250 650 0 0 {name=l54 sig_type=std_logic lab=vss}
T {fdiv route pin driver -> macro edge (macro extraction)} 450 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 620 0 0 {name=Cw3 model=cparasitic C=23.3f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 500 590 0 0 {name=l55 sig_type=std_logic lab=fdiv}
C {devices/lab_pin.sym} 500 650 0 0 {name=l56 sig_type=std_logic lab=vss}
T {ck route d2s -> the four buffers (macro extraction)} 700 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 620 0 0 {name=Cw4 model=cparasitic C=11.0f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 750 590 0 0 {name=l57 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 750 650 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Clock buffers: sg13g2_buf_16, one per tile output,
each drives its 0.5 pF load in about 40 ps} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1700 320 0 0 {name=xb0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 320 0 0 {name=l59 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1740 320 0 1 {name=l60 sig_type=std_logic lab=clk_out0}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1700 400 0 0 {name=xb1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 400 0 0 {name=l61 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l62 sig_type=std_logic lab=clk_out1}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1700 480 0 0 {name=xb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 480 0 0 {name=l63 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1740 480 0 1 {name=l64 sig_type=std_logic lab=clk_out2}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1700 560 0 0 {name=xb3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 560 0 0 {name=l65 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1740 560 0 1 {name=l66 sig_type=std_logic lab=clk_out3}
T {Window comparators: flags about 40 mV inside each end of the window (D4)} 1090 -310 0 0 0.2 0.2 {}
C {win.sym} 1200 -200 0 0 {name=xwin}
C {devices/lab_pin.sym} 1050 -240 0 0 {name=l67 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1050 -220 0 0 {name=l68 sig_type=std_logic lab=vwlo}
C {devices/lab_pin.sym} 1050 -200 0 0 {name=l69 sig_type=std_logic lab=vwhi}
C {devices/lab_pin.sym} 1050 -180 0 0 {name=l70 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1350 -240 0 1 {name=l71 sig_type=std_logic lab=near_lo}
C {devices/lab_pin.sym} 1350 -220 0 1 {name=l72 sig_type=std_logic lab=near_hi}
C {devices/lab_pin.sym} 1350 -180 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 -160 0 1 {name=l74 sig_type=std_logic lab=vss}
T {near_lo, near_hi routes to the macro edge (macro extraction)} 1460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -240 0 0 {name=Cw5 model=cparasitic C=3.7f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l75 sig_type=std_logic lab=near_lo}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -240 0 0 {name=Cw6 model=cparasitic C=3.9f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l77 sig_type=std_logic lab=near_hi}
C {devices/lab_pin.sym} 1600 -210 0 0 {name=l78 sig_type=std_logic lab=vss}
T {ref input stage: a rising edge as slow as 1 ns (10-90 %) is taken at about the same time as a fast one.
The nor2's series pull-ups set its threshold well below vdd/2, which makes up for the lag of a slow input;
a kit buffer alone is 145 ps later at 3 ns than at 1 ns. inv_2 drives the PFD, win and 20 fF of route.} -560 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -480 760 0 0 {name=xri VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 740 0 0 {name=l79 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -540 780 0 0 {name=l80 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -420 760 0 1 {name=l81 sig_type=std_logic lab=refn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -300 760 0 0 {name=xrb VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -340 760 0 0 {name=l82 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -260 760 0 1 {name=l83 sig_type=std_logic lab=refb}
T {refb route to the PFD and win (macro extraction)} -200 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 760 0 0 {name=Cw7 model=cparasitic C=42.1f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} -150 730 0 0 {name=l84 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} -150 790 0 0 {name=l85 sig_type=std_logic lab=vss}
T {fdiv drivers beside the divider. The delay cell's rise (196 ps at tt) matches the ref stage's
at 1 ns edges plus the pin driver's, so fdiv and ref line up at the pins rather than at the PFD.
buf_8 drives the rated 100 fF and 30 fF of route in about 105 ps at tt.} -560 860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} -440 960 0 0 {name=xfp VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -480 960 0 0 {name=l86 sig_type=std_logic lab=fdivo}
C {devices/lab_pin.sym} -400 960 0 1 {name=l87 sig_type=std_logic lab=fdivp}
C {sg13g2_stdcells/sg13g2_buf_8.sym} -440 1040 0 0 {name=xfo VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -480 1040 0 0 {name=l88 sig_type=std_logic lab=fdivo}
C {devices/lab_pin.sym} -400 1040 0 1 {name=l89 sig_type=std_logic lab=fdiv}
T {fdivp route to the PFD (macro extraction)} -200 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 960 0 0 {name=Cw8 model=cparasitic C=59.2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} -150 930 0 0 {name=l90 sig_type=std_logic lab=fdivp}
C {devices/lab_pin.sym} -150 990 0 0 {name=l91 sig_type=std_logic lab=vss}
