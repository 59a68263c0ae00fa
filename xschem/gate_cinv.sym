v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.5u wp=1u l=0.13u"
extra="wn wp l"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 40 0 60 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -20 -40 -20 -25 {}
L 4 -20 25 -20 40 {}
L 4 10 -40 10 -10 {}
L 4 10 10 10 40 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=EN dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=ENB dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 7.5 -42.5 12.5 -37.5 {name=VDD dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VSS dir=inout}
T {EN} -28 -20 0 0 0.1 0.1 {}
T {ENB} -28 12 0 0 0.1 0.1 {}
T {@name} 15 -40 0 0 0.15 0.15 {}
T {@wn/@wp} 15 22 0 0 0.12 0.12 {}
