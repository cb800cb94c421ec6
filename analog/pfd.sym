v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=ref dir=in sim_pinnumber=1}
L 4 -150 -50 -130 -50 {}
T {ref} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=fdiv dir=in sim_pinnumber=2}
L 4 -150 -30 -130 -30 {}
T {fdiv} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=hold dir=in sim_pinnumber=3}
L 4 -150 -10 -130 -10 {}
T {hold} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=up dir=out sim_pinnumber=4}
L 4 130 -50 150 -50 {}
T {up} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=upb dir=out sim_pinnumber=5}
L 4 130 -30 150 -30 {}
T {upb} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=dn dir=out sim_pinnumber=6}
L 4 130 -10 150 -10 {}
T {dn} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=dnb dir=out sim_pinnumber=7}
L 4 130 10 150 10 {}
T {dnb} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vdd dir=inout sim_pinnumber=8}
L 7 130 30 150 30 {}
T {vdd} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vss dir=inout sim_pinnumber=9}
L 7 130 50 150 50 {}
T {vss} 125 46 0 1 0.2 0.2 {}
