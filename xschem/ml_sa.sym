v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -30 50 -30 70 {}
L 4 30 50 30 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=SAE dir=in}
B 5 -32.5 47.5 -27.5 52.5 {name=CUT dir=in}
B 5 27.5 47.5 32.5 52.5 {name=CUTB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -55 -36 0 0 0.2 0.2 {}
T {INN} -55 -16 0 0 0.2 0.2 {}
T {SAE} -55 24 0 0 0.2 0.2 {}
T {CUT} -40 36 0 0 0.15 0.15 {}
T {CUTB} 20 36 0 0 0.15 0.15 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 65 -66 0 0 0.2 0.2 {}
