v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -10 {}
T {@symname} 0 105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
T {inp} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
T {inn} -75 24 0 0 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
T {outp} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
T {outn} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 7 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 75 64 0 1 0.2 0.2 {}
