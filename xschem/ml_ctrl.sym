v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ML dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VBP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RST dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PRE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PREDICT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=cut dir=out}
B 5 97.5 17.5 102.5 22.5 {name=cutb dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {ML} -90 -86 0 0 0.2 0.2 {}
T {VBP} -90 -66 0 0 0.2 0.2 {}
T {RST} -90 -46 0 0 0.2 0.2 {}
T {PRE} -90 -26 0 0 0.2 0.2 {}
T {PREDICT} -90 -6 0 0 0.2 0.2 {}
T {TRIP} -90 14 0 0 0.2 0.2 {}
T {cut} 90 -6 0 1 0.2 0.2 {}
T {cutb} 90 14 0 1 0.2 0.2 {}
T {VDD} -90 34 0 0 0.2 0.2 {}
T {VSS} -90 54 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 90 0 0 0.3 0.3 {}
