v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wna=@wna wnb=@wnb wp=@wp l=@l"
template="name=x1 wna=0.5u wnb=0.5u wp=2u l=0.13u"
extra="wna wnb wp l"
}
V {}
S {}
E {}
L 4 -60 -20 -25 -20 {}
L 4 -60 20 -25 20 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -28 {}
L 4 0 28 0 40 {}
P 4 5 -30 -30 -22 -15 -20 0 -22 15 -30 30 {}
P 4 7 -30 -30 0 -28 18 -18 30 0 18 18 0 28 -30 30 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -55 -32 0 0 0.12 0.12 {}
T {B} -55 8 0 0 0.12 0.12 {}
T {@name} 5 -48 0 0 0.15 0.15 {}
T {@wna,@wnb/@wp} 5 32 0 0 0.12 0.12 {}
