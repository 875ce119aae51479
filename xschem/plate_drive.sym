v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=iref dir=in}
L 7 120 0 100 0 {}
T {iref} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vm dir=inout}
L 7 120 20 100 20 {}
T {vm} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ncas dir=in}
L 7 -120 40 -100 40 {}
T {ncas} -95 34 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
