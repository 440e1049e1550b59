v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 180 {}
T {@symname} -50 185 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdda dir=inout pinnumber=1}
T {vdda} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout pinnumber=2}
T {vss} 55 15 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=pg dir=inout pinnumber=3}
T {pg} 55 35 0 1 0.15 0.15 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=a dir=out pinnumber=4}
T {a} 55 55 0 1 0.15 0.15 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=b dir=out pinnumber=5}
T {b} 55 75 0 1 0.15 0.15 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=out dir=out pinnumber=6}
T {out} 55 95 0 1 0.15 0.15 {}
L 7 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=nbias dir=out pinnumber=7}
T {nbias} 55 115 0 1 0.15 0.15 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in pinnumber=8}
T {pd} -55 -5 0 0 0.15 0.15 {}
L 7 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd_b dir=in pinnumber=9}
T {pd_b} -55 15 0 0 0.15 0.15 {}
L 7 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=nbias_ota dir=out pinnumber=10}
T {nbias_ota} 55 135 0 1 0.15 0.15 {}
L 7 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_buf dir=in pinnumber=11}
T {pd_buf} -55 35 0 0 0.15 0.15 {}
L 7 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=wake dir=in pinnumber=12}
T {wake} -55 55 0 0 0.15 0.15 {}
L 7 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=pre dir=out pinnumber=13}
T {pre} 55 155 0 1 0.15 0.15 {}
