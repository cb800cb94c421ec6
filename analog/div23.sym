v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=ck dir=in sim_pinnumber=1}
L 4 -150 -30 -130 -30 {}
T {ck} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=p dir=in sim_pinnumber=2}
L 4 -150 -10 -130 -10 {}
T {p} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=fi dir=in sim_pinnumber=3}
L 4 -150 10 -130 10 {}
T {fi} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=li dir=in sim_pinnumber=4}
L 4 -150 30 -130 30 {}
T {li} -125 26 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=fo dir=out sim_pinnumber=5}
L 4 130 -30 150 -30 {}
T {fo} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=lo dir=out sim_pinnumber=6}
L 4 130 -10 150 -10 {}
T {lo} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vdd dir=inout sim_pinnumber=7}
L 7 130 10 150 10 {}
T {vdd} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout sim_pinnumber=8}
L 7 130 30 150 30 {}
T {vss} 125 26 0 1 0.2 0.2 {}
