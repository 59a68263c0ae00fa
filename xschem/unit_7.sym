v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -100 {}
L 4 60 -80 80 -80 {}
T {TOP} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=TOP dir=inout}
L 4 60 -50 80 -50 {}
T {NEXT} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=NEXT dir=inout}
L 4 -80 -80 -60 -80 {}
T {VRT} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VRT dir=inout}
L 4 -80 -50 -60 -50 {}
T {VRB} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VRB dir=inout}
L 4 -80 -20 -60 -20 {}
T {PCH} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PCH dir=in}
L 4 -80 10 -60 10 {}
T {PCHB} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=PCHB dir=in}
L 4 -80 40 -60 40 {}
T {PCL} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PCL dir=in}
L 4 -80 70 -60 70 {}
T {PCLB} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=PCLB dir=in}
L 4 -80 100 -60 100 {}
T {SN} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SN dir=in}
L 4 -80 130 -60 130 {}
T {SNB} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=SNB dir=in}
L 4 0 -120 0 -100 {}
T {VDD} 5 -97 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 140 0 160 {}
T {VSS} 5 125 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} -20 20 0 0 0.2 0.2 {}
T {@name} 65 -120 0 0 0.2 0.2 {}
