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
L 4 80 -10 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -10 {}
T {@symname} 0 85 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=a dir=inout}
T {a} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=b dir=inout}
T {b} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {vss} 75 44 0 1 0.2 0.2 {}
