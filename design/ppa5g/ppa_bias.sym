v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="X@name @pinlist @symname"
template="name=1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout}
T {vcc} -75 -6 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=gnd dir=inout}
T {gnd} 75 -6 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vb1 dir=inout}
T {vb1} -75 14 0 0 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vb2 dir=inout}
T {vb2} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 45 0 0 0.3 0.3 {}
T {@name} -75 -45 0 0 0.2 0.2 {}
