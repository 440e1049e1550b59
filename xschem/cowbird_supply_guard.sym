v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout pinnumber=1}
T {vdda} -55 -5 0 0 0.15 0.15 {}
L 7 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vddl dir=inout pinnumber=2}
T {vddl} -55 15 0 0 0.15 0.15 {}
L 7 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout pinnumber=3}
T {vss} -55 35 0 0 0.15 0.15 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=pd_guard dir=out pinnumber=4}
T {pd_guard} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=supply_good dir=out pinnumber=5}
T {supply_good} 55 15 0 1 0.15 0.15 {}
L 7 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=alive dir=inout pinnumber=6}
T {alive} -55 55 0 0 0.15 0.15 {}
L 7 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ready dir=inout pinnumber=7}
T {ready} -55 75 0 0 0.15 0.15 {}
