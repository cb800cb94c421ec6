v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: replica bias + ring (the level above, not a cell). vbn and vbp leave the block for the pump,
which mirrors its current from vbn. Polarity: lower vctrl = more load current = higher frequency.} -300 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -500 -80 0 0 {name=p5 lab=band2}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=ckp}
C {devices/opin.sym} -500 -20 0 0 {name=p7 lab=ckn}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=vbp}
C {devices/iopin.sym} -500 70 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -500 100 0 0 {name=p11 lab=vss}
C {bias.sym} -100 -100 0 0 {name=xbias}
C {devices/lab_pin.sym} -250 -130 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} -250 -110 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 50 -130 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 50 -110 0 0 {name=l4 lab=vbp}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 50 -70 0 0 {name=l6 lab=vss}
C {ring.sym} 400 -100 0 0 {name=xring}
C {devices/lab_pin.sym} 550 -150 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 550 -130 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l9 lab=band0}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l10 lab=band1}
C {devices/lab_pin.sym} 250 -110 0 0 {name=l11 lab=band2}
C {devices/lab_pin.sym} 550 -110 0 0 {name=l12 lab=ckp}
C {devices/lab_pin.sym} 550 -90 0 0 {name=l13 lab=ckn}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 550 -50 0 0 {name=l15 lab=vss}
