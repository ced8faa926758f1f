v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 0 -80 0 -46 {}
L 4 0 46 0 80 {}
L 4 -40 80 -40 69 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=IBIAS dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {+} -55 -50 0 0 0.3 0.3 {}
T {-} -55 30 0 0 0.3 0.3 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
T {IBIAS} -38 66 0 0 0.2 0.2 {}
T {INP} -58 -52 0 0 0.2 0.2 {}
T {INN} -58 28 0 0 0.2 0.2 {}
T {OUT} 82 -14 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} 20 20 0 0 0.25 0.25 {}
