v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 20 -60 20 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 40 0 60 {}
L 4 -60 0 -40 0 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=OUT dir=out}
B 5 57.5 7.5 62.5 12.5 {name=OUT_B dir=out}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {VDDL to VDD} -35 -5 0 0 0.15 0.15 {}
