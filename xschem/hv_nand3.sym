v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nwidth=@nwidth pwidth=@pwidth"
template="name=x1 nwidth=3u pwidth=2u"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -20 -25 -20 25 {}
L 4 -20 -25 0 -25 {}
L 4 -20 25 0 25 {}
A 4 0 0 25 270 180 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -25 {}
L 4 0 25 0 40 {}
A 4 27.5 0 2.5 0 360 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 30 -30 0 0 0.2 0.2 {}
T {@nwidth / @pwidth} 30 10 0 0 0.15 0.15 {}
