v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {win: two window comparators, each a five-transistor amplifier read by a negative-edge TSPC register on ref.
near_lo is set while vctrl < vwlo + offset (the window's fast end), near_hi while vctrl > vwhi - offset (the slow end).
The offset comes from a 1:2 mirror under a pair in weak to moderate inversion: 34 to 47 mV over corners (win bench).
The model's lock points lie 75 mV or more above vwlo and 104 mV or more below vwhi, so a locked loop sets no flag,
and a tile that drifts towards an end is flagged with 34 mV or more of the window left.
The pair never switches, so the clock puts under 0.1 fC on vctrl.
A flag settles within 1.2 ns of ref's fall, is driven while ref is low and held on its node while ref is high.
The logic takes it at ref's rise.} -100 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -560 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {devices/ipin.sym} -100 -530 0 0 {name=p2 lab=vwlo sim_pinnumber=2}
C {devices/ipin.sym} -100 -500 0 0 {name=p3 lab=vwhi sim_pinnumber=3}
C {devices/ipin.sym} -100 -470 0 0 {name=p4 lab=ref sim_pinnumber=4}
C {devices/opin.sym} -100 -440 0 0 {name=p5 lab=near_lo sim_pinnumber=5}
C {devices/opin.sym} -100 -410 0 0 {name=p6 lab=near_hi sim_pinnumber=6}
C {devices/iopin.sym} -100 -380 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {devices/iopin.sym} -100 -350 0 0 {name=p8 lab=vss sim_pinnumber=8}
T {near_lo: vctrl on the diode side; olo falls and the flag sets once 2 I(vctrl) > I(vwlo)} 280 -620 0 0 0.2 0.2 {}
T {tail 1/4 on vwlo:
2 to 5 uA, keeps
the lag near 3 mV} 180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MLT l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l1 lab=vwlo}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l4 lab=slo}
T {pair 8/1, bulk on vdd:
sigma 0.8 mV each; the
body effect lifts the
source for the output's
swing at ss_hot} 380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -350 0 0 {name=MLA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 430 -350 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 470 -380 0 0 {name=l7 lab=slo}
C {devices/lab_pin.sym} 470 -320 0 0 {name=l8 lab=dlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MLB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l9 lab=vwlo}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l11 lab=slo}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l12 lab=olo}
T {mirror 1/4 : 2/4 sets the offset,
long for matching} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=MLC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l13 lab=dlo}
C {devices/lab_pin.sym} 470 -200 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 470 -230 0 0 {name=l15 lab=dlo}
C {devices/lab_pin.sym} 470 -170 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MLD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=dlo}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l19 lab=olo}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l20 lab=vss}
T {register: flag = not o at ref's fall.
long PMOS 0.3/1 in the first stage lowers its threshold
into the amplifier's swing at ss_hot; the rest drive 20 fF} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -350 0 0 {name=MLF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -350 0 0 {name=l21 lab=olo}
C {devices/lab_pin.sym} 840 -350 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 840 -380 0 0 {name=l23 lab=xlo}
C {devices/lab_pin.sym} 840 -320 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -450 0 0 {name=MLF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l25 lab=ref}
C {devices/lab_pin.sym} 840 -450 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 840 -480 0 0 {name=l27 lab=alo}
C {devices/lab_pin.sym} 840 -420 0 0 {name=l28 lab=xlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -250 0 0 {name=MLF3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l29 lab=olo}
C {devices/lab_pin.sym} 840 -250 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 840 -280 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 840 -220 0 0 {name=l32 lab=alo}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 -350 0 0 {name=MLF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 950 -350 0 0 {name=l33 lab=ref}
C {devices/lab_pin.sym} 990 -350 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 990 -380 0 0 {name=l35 lab=blo}
C {devices/lab_pin.sym} 990 -320 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 -450 0 0 {name=MLF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 950 -450 0 0 {name=l37 lab=alo}
C {devices/lab_pin.sym} 990 -450 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 990 -480 0 0 {name=l39 lab=ylo}
C {devices/lab_pin.sym} 990 -420 0 0 {name=l40 lab=blo}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 -250 0 0 {name=MLF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 950 -250 0 0 {name=l41 lab=ref}
C {devices/lab_pin.sym} 990 -250 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 990 -280 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 990 -220 0 0 {name=l44 lab=ylo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -350 0 0 {name=MLF7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l45 lab=blo}
C {devices/lab_pin.sym} 1140 -350 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1140 -380 0 0 {name=l47 lab=near_lo}
C {devices/lab_pin.sym} 1140 -320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -450 0 0 {name=MLF8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 1140 -450 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1140 -480 0 0 {name=l51 lab=zlo}
C {devices/lab_pin.sym} 1140 -420 0 0 {name=l52 lab=near_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -250 0 0 {name=MLF9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l53 lab=blo}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l56 lab=zlo}
T {near_hi: vctrl on the output side; ohi falls and the flag sets once 2 I(vwhi) > I(vctrl)} 280 -120 0 0 0.2 0.2 {}
T {tail 1/4 on vwlo:
2 to 5 uA, keeps
the lag near 3 mV} 180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MHT l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l57 lab=vwlo}
C {devices/lab_pin.sym} 320 0 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l60 lab=shi}
T {pair 8/1, bulk on vdd:
sigma 0.8 mV each; the
body effect lifts the
source for the output's
swing at ss_hot} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 150 0 0 {name=MHA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 430 150 0 0 {name=l61 lab=vwhi}
C {devices/lab_pin.sym} 470 150 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 470 120 0 0 {name=l63 lab=shi}
C {devices/lab_pin.sym} 470 180 0 0 {name=l64 lab=dhi}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MHB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l65 lab=vctrl}
C {devices/lab_pin.sym} 620 150 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 620 120 0 0 {name=l67 lab=shi}
C {devices/lab_pin.sym} 620 180 0 0 {name=l68 lab=ohi}
T {mirror 1/4 : 2/4 sets the offset,
long for matching} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MHC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 300 0 0 {name=l69 lab=dhi}
C {devices/lab_pin.sym} 470 300 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 470 270 0 0 {name=l71 lab=dhi}
C {devices/lab_pin.sym} 470 330 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MHD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l73 lab=dhi}
C {devices/lab_pin.sym} 620 300 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 620 270 0 0 {name=l75 lab=ohi}
C {devices/lab_pin.sym} 620 330 0 0 {name=l76 lab=vss}
T {register: flag = not o at ref's fall.
long PMOS 0.3/1 in the first stage lowers its threshold
into the amplifier's swing at ss_hot; the rest drive 20 fF} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=MHF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 0 {name=l77 lab=ohi}
C {devices/lab_pin.sym} 840 150 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 840 120 0 0 {name=l79 lab=xhi}
C {devices/lab_pin.sym} 840 180 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 50 0 0 {name=MHF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 50 0 0 {name=l81 lab=ref}
C {devices/lab_pin.sym} 840 50 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 840 20 0 0 {name=l83 lab=ahi}
C {devices/lab_pin.sym} 840 80 0 0 {name=l84 lab=xhi}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 250 0 0 {name=MHF3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 0 {name=l85 lab=ohi}
C {devices/lab_pin.sym} 840 250 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 840 220 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 840 280 0 0 {name=l88 lab=ahi}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 150 0 0 {name=MHF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 950 150 0 0 {name=l89 lab=ref}
C {devices/lab_pin.sym} 990 150 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 990 120 0 0 {name=l91 lab=bhi}
C {devices/lab_pin.sym} 990 180 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 50 0 0 {name=MHF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 950 50 0 0 {name=l93 lab=ahi}
C {devices/lab_pin.sym} 990 50 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 990 20 0 0 {name=l95 lab=yhi}
C {devices/lab_pin.sym} 990 80 0 0 {name=l96 lab=bhi}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 250 0 0 {name=MHF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 950 250 0 0 {name=l97 lab=ref}
C {devices/lab_pin.sym} 990 250 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 990 220 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 990 280 0 0 {name=l100 lab=yhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 0 {name=MHF7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l101 lab=bhi}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l103 lab=near_hi}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 50 0 0 {name=MHF8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 50 0 0 {name=l105 lab=ref}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l107 lab=zhi}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l108 lab=near_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 250 0 0 {name=MHF9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l109 lab=bhi}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l112 lab=zhi}
