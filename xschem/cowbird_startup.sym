v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdda dir=inout pinnumber=1}
T {vdda} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout pinnumber=2}
T {vss} 55 15 0 1 0.15 0.15 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbg dir=in pinnumber=3}
T {vbg} -55 -5 0 0 0.15 0.15 {}
L 7 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=in pinnumber=4}
T {a} -55 15 0 0 0.15 0.15 {}
L 7 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=in pinnumber=5}
T {b} -55 35 0 0 0.15 0.15 {}
L 7 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pg dir=in pinnumber=6}
T {pg} -55 55 0 0 0.15 0.15 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=ng dir=inout pinnumber=7}
T {ng} 55 35 0 1 0.15 0.15 {}
L 7 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in pinnumber=8}
T {pd} -55 75 0 0 0.15 0.15 {}
L 7 -60 100 -80 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=wake dir=in pinnumber=9}
T {wake} -55 95 0 0 0.15 0.15 {}
L 7 -60 120 -80 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=settle_b dir=in pinnumber=10}
T {settle_b} -55 115 0 0 0.15 0.15 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=alive dir=out pinnumber=11}
T {alive} 55 55 0 1 0.15 0.15 {}
L 7 -60 140 -80 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=pre dir=in pinnumber=12}
T {pre} -55 135 0 0 0.15 0.15 {}
