v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nwidth=@nwidth pwidth=@pwidth nwidth_b=@nwidth_b"
template="name=x1 nwidth=1u pwidth=6u nwidth_b=4u"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
A 4 0 0 20 270 180 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
A 4 22.5 0 2.5 0 360 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {A @nwidth / @pwidth, B @nwidth_b} 25 10 0 0 0.15 0.15 {}
