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
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 -20 30 -20 50 {}
L 4 20 -50 20 -30 {}
L 4 20 30 20 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=EN dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=ENB dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=VDD dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=VSS dir=inout}
T {TG} -8 -8 0 0 0.15 0.15 {}
T {EN} -35 -27 0 0 0.1 0.1 {}
T {ENB} -35 18 0 0 0.1 0.1 {}
T {@name} 45 -45 0 0 0.15 0.15 {}
T {@wn/@wp} 45 32 0 0 0.12 0.12 {}
