v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nwidth=@nwidth pwidth=@pwidth"
template="name=x1 nwidth=2u pwidth=2u"
}
V {}
S {}
E {}
L 4 -20 -40 -20 40 {}
L 4 -20 -40 0 -40 {}
L 4 -20 40 0 40 {}
A 4 0 0 40 270 180 {}
L 4 45 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
A 4 42.5 0 2.5 0 360 {}
L 4 -40 -30 -20 -30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -40 30 -20 30 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=A dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=B dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=C dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=D dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {@nwidth / @pwidth} 45 15 0 0 0.15 0.15 {}
