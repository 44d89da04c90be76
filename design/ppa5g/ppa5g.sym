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
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
T {inn} -75 14 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
T {outp} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {outn} 75 14 0 1 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcc dir=inout}
T {vcc} -75 34 0 0 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=gnd dir=inout}
T {gnd} 75 34 0 1 0.2 0.2 {}
T {@symname} -75 65 0 0 0.3 0.3 {}
T {@name} -75 -45 0 0 0.2 0.2 {}
