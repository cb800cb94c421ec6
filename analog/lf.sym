v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -27 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vctrl dir=inout sim_pinnumber=1}
L 7 130 -40 150 -40 {}
T {vctrl} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=hold dir=in sim_pinnumber=2}
L 4 -150 -40 -130 -40 {}
T {hold} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=en dir=in sim_pinnumber=3}
L 4 -150 -20 -130 -20 {}
T {en} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vwlo dir=out sim_pinnumber=4}
L 4 130 -20 150 -20 {}
T {vwlo} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vwhi dir=out sim_pinnumber=5}
L 4 130 0 150 0 {}
T {vwhi} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout sim_pinnumber=6}
L 7 130 20 150 20 {}
T {vdd} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout sim_pinnumber=7}
L 7 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
