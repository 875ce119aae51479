v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=iref dir=in}
L 7 -120 40 -100 40 {}
T {iref} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vhi dir=inout}
L 7 -120 60 -100 60 {}
T {vhi} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vlo dir=inout}
L 7 -120 80 -100 80 {}
T {vlo} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pbias dir=inout}
L 7 -120 100 -100 100 {}
T {pbias} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ptail dir=inout}
L 7 -120 120 -100 120 {}
T {ptail} -95 114 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=pcas dir=inout}
L 7 120 0 100 0 {}
T {pcas} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=ncas dir=inout}
L 7 120 20 100 20 {}
T {ncas} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vpcm dir=inout}
L 7 120 40 100 40 {}
T {vpcm} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=nls dir=inout}
L 7 120 60 100 60 {}
T {nls} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=nsinkb dir=inout}
L 7 120 80 100 80 {}
T {nsinkb} 95 74 0 1 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ncas2 dir=inout}
L 7 -120 140 -100 140 {}
T {ncas2} -95 134 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
