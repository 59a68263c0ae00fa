v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wna=@wna wnb=@wnb wpa1=@wpa1 wpa2=@wpa2 wpb1=@wpb1 wpb2=@wpb2 l=@l"
template="name=x1 wna=1u wnb=1u wpa1=2u wpa2=2u wpb1=2u wpb2=2u l=0.13u"
extra="wna wnb wpa1 wpa2 wpb1 wpb2 l"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 50 0 60 0 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
A 4 45 0 5 0 360 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A1 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A2 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B1 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=B2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {AOI22} -20 -8 0 0 0.15 0.15 {}
T {A1} -36 -36 0 0 0.12 0.12 {}
T {A2} -36 -16 0 0 0.12 0.12 {}
T {B1} -36 4 0 0 0.12 0.12 {}
T {B2} -36 24 0 0 0.12 0.12 {}
T {@name} 5 -68 0 0 0.15 0.15 {}
