v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vm dir=inout}
L 7 -120 40 -100 40 {}
T {vm} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pa dir=inout}
L 7 -120 60 -100 60 {}
T {pa} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pb dir=inout}
L 7 -120 80 -100 80 {}
T {pb} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pc dir=inout}
L 7 -120 100 -100 100 {}
T {pc} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pd dir=inout}
L 7 -120 120 -100 120 {}
T {pd} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=inp dir=inout}
L 7 -120 140 -100 140 {}
T {inp} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=inn dir=inout}
L 7 -120 160 -100 160 {}
T {inn} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vhi dir=inout}
L 7 -120 180 -100 180 {}
T {vhi} -95 174 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=vlo dir=inout}
L 7 120 0 100 0 {}
T {vlo} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=bias0 dir=in}
L 7 120 20 100 20 {}
T {bias0} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=bias1 dir=in}
L 7 120 40 100 40 {}
T {bias1} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=bias2 dir=in}
L 7 120 60 100 60 {}
T {bias2} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=bias3 dir=in}
L 7 120 80 100 80 {}
T {bias3} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=sense0 dir=in}
L 7 120 100 100 100 {}
T {sense0} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=sense1 dir=in}
L 7 120 120 100 120 {}
T {sense1} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=sense2 dir=in}
L 7 120 140 100 140 {}
T {sense2} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=sense3 dir=in}
L 7 120 160 100 160 {}
T {sense3} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=shorted dir=in}
L 7 120 180 100 180 {}
T {shorted} 95 174 0 1 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
