v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdda dir=inout pinnumber=1}
T {vdda} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vddl dir=inout pinnumber=2}
T {vddl} 55 15 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout pinnumber=3}
T {vss} 55 35 0 1 0.15 0.15 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in pinnumber=4}
T {in} -55 -5 0 0 0.15 0.15 {}
L 7 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=set dir=in pinnumber=5}
T {set} -55 35 0 0 0.15 0.15 {}
L 7 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=clear dir=in pinnumber=6}
T {clear} -55 55 0 0 0.15 0.15 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=out dir=out pinnumber=7}
T {out} 55 55 0 1 0.15 0.15 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=out_b dir=out pinnumber=8}
T {out_b} 55 75 0 1 0.15 0.15 {}
