v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 40 -580 580 -580 {dash=5}
L 4 580 -580 580 520 {dash=5}
L 4 40 520 580 520 {dash=5}
L 4 40 -580 40 520 {dash=5}
L 4 600 -580 960 -580 {dash=5}
L 4 960 -580 960 20 {dash=5}
L 4 600 20 960 20 {dash=5}
L 4 600 -580 600 20 {dash=5}
L 4 980 -580 1760 -580 {dash=5}
L 4 1760 -580 1760 520 {dash=5}
L 4 980 520 1760 520 {dash=5}
L 4 980 -580 980 520 {dash=5}
L 4 600 40 960 40 {dash=5}
L 4 960 40 960 520 {dash=5}
L 4 600 520 960 520 {dash=5}
L 4 600 40 600 520 {dash=5}
T {cowbird_ota    error amplifier: PMOS-input folded cascode, regulated NMOS cascodes,
wide-swing PMOS mirror, 5 V devices. Currents at the nominal 0.5 uA nbias unit (0.57 uA at tt).} 40 -690 0 0 0.4 0.4 {}
T {Bias, from the core's nbias} 50 -570 0 0 0.45 0.45 {layer=4}
T {MPB1 2/4: pb diode,
the tail's unit} 130 -310 0 0 0.22 0.22 {layer=8}
T {MPB4 2/4: one
pb unit to nb2} 310 -310 0 0 0.22 0.22 {layer=8}
T {MPB2A, B 1/16:
in series,
triode, mirror
drop 0.3 to
0.55 V
MPB3 1/6:
cascode
replica} 490 -100 0 0 0.22 0.22 {layer=8}
T {MNB1 1/4: one unit
of the core's nbias
diode (1/4)} 130 370 0 0 0.22 0.22 {layer=8}
T {MNB3 2 x 4/4: nb2
diode, 16 x the W/L
of MNB1, so about
0.1 V less overdrive} 310 210 0 0 0.22 0.22 {layer=8}
T {MNB2 1/8:
half unit} 490 360 0 0 0.22 0.22 {layer=8}
T {0.5 uA} 130 100 0 0 0.25 0.25 {layer=7}
T {0.5 uA} 310 100 0 0 0.25 0.25 {layer=7}
T {0.25 uA} 490 100 0 0 0.25 0.25 {layer=7}
T {Input pair} 610 -570 0 0 0.45 0.45 {layer=4}
T {MPT 10 x 2/4:
ten MPB1 units} 810 -350 0 0 0.22 0.22 {layer=8}
T {MPIP, MPIN 8 x 10/1: weak
inversion, gm 55 uS at tt;
n-well on the tail} 620 -60 0 0 0.22 0.22 {layer=8}
T {5 uA} 710 -330 0 0 0.25 0.25 {layer=7}
T {2.5 uA} 600 -140 0 0 0.25 0.25 {layer=7}
T {2.5 uA} 910 -140 0 0 0.25 0.25 {layer=7}
T {Folded cascode and output} 990 -570 0 0 0.45 0.45 {layer=4}
T {MPML, MPMR 2 x 4/4:
wide, low vdsat} 1550 -410 0 0 0.22 0.22 {layer=8}
T {MPCL, MPCR 2 x 4/8:
long, no substrate
current at 2.8 V drop} 1550 -300 0 0 0.22 0.22 {layer=8}
T {MNCL, MNCR 2 x 4/2: wide,
low vdsat: linear down
to 0.3 V out at 125 C} 1250 90 0 0 0.22 0.22 {layer=8}
T {MNSL, MNSR 15 x 4/4:
7.5 MNB3 units, low
overdrive: vds - vdsat
57 mV or more} 1250 360 0 0 0.22 0.22 {layer=8}
T {MNGL, MNGR native
1/8: boosters, VGS
0.15 to 0.36 V sets
the sink drain} 1070 270 0 0 0.22 0.22 {layer=8}
T {MPGL, MPGR 2/8:
booster loads} 1100 -75 0 0 0.22 0.22 {layer=8}
T {1.25 uA} 1140 -150 0 0 0.25 0.25 {layer=7}
T {1.25 uA} 1470 -150 0 0 0.25 0.25 {layer=7}
T {3.75 uA} 1140 380 0 0 0.25 0.25 {layer=7}
T {3.75 uA} 1470 380 0 0 0.25 0.25 {layer=7}
T {0.25 uA} 1050 30 0 0 0.25 0.25 {layer=7}
T {0.25 uA} 1560 30 0 0 0.25 0.25 {layer=7}
T {out: 23 fF extracted
(budget 30 fF)} 1520 -240 0 0 0.25 0.25 {layer=7}
T {Layout dummies} 610 50 0 0 0.45 0.45 {layer=4}
T {input pair row ends} 640 185 0 0 0.22 0.22 {layer=8}
T {mirror row ends} 640 325 0 0 0.22 0.22 {layer=8}
T {PMOS cascode row ends} 640 465 0 0 0.22 0.22 {layer=8}
T {sink row ends} 830 185 0 0 0.22 0.22 {layer=8}
T {NMOS cascode
row ends} 830 325 0 0 0.22 0.22 {layer=8}
N 120 -460 120 -420 {}
N 300 -460 300 -420 {}
N 160 -390 200 -390 {}
N 200 -390 260 -390 {}
N 200 -390 200 -330 {}
N 120 -330 200 -330 {}
N 200 -430 200 -390 {}
N 120 490 120 540 {}
N 120 -360 120 -330 {}
N 120 -330 120 430 {}
N 20 460 80 460 {}
N 300 490 300 540 {}
N 240 460 260 460 {}
N 240 390 240 460 {}
N 240 390 300 390 {}
N 300 -360 300 200 {}
N 300 200 300 390 {}
N 300 390 300 430 {}
N 300 200 350 200 {}
N 480 -460 480 -420 {}
N 480 -360 480 -340 {}
N 480 -340 480 -320 {}
N 480 -260 480 -240 {}
N 480 -240 480 -220 {}
N 420 -390 440 -390 {}
N 420 -390 420 -290 {}
N 420 -290 440 -290 {}
N 420 -290 420 -190 {}
N 420 -190 440 -190 {}
N 420 -190 420 -130 {}
N 420 -130 480 -130 {}
N 480 490 480 540 {}
N 480 -160 480 -130 {}
N 480 -130 480 200 {}
N 480 200 480 430 {}
N 480 200 530 200 {}
N 520 460 550 460 {}
N 480 -340 530 -340 {}
N 480 -240 530 -240 {}
N 780 -460 780 -420 {}
N 730 -390 740 -390 {}
N 780 -360 780 -300 {}
N 780 -300 780 -270 {}
N 780 -300 830 -300 {}
N 660 -270 660 -230 {}
N 660 -270 780 -270 {}
N 780 -270 900 -270 {}
N 900 -270 900 -230 {}
N 660 -170 660 -100 {}
N 900 -170 900 -100 {}
N 1220 -460 1220 -420 {}
N 1460 -460 1460 -420 {}
N 1260 -390 1340 -390 {}
N 1340 -390 1420 -390 {}
N 1340 -390 1340 -360 {}
N 1220 -360 1220 -340 {}
N 1220 -340 1220 -320 {}
N 1460 -360 1460 -340 {}
N 1460 -340 1460 -320 {}
N 1170 -340 1220 -340 {}
N 1460 -340 1510 -340 {}
N 1260 -290 1340 -290 {}
N 1340 -290 1420 -290 {}
N 1340 -290 1340 -260 {}
N 1220 -260 1220 -200 {}
N 1220 -200 1220 30 {}
N 1170 -200 1220 -200 {}
N 1460 -260 1460 -200 {}
N 1460 -200 1460 30 {}
N 1460 -200 1780 -200 {}
N 1220 490 1220 540 {}
N 1460 490 1460 540 {}
N 1260 460 1340 460 {}
N 1340 460 1420 460 {}
N 1340 460 1340 490 {}
N 1040 270 1040 540 {}
N 1640 270 1640 540 {}
N 1080 240 1220 240 {}
N 1460 240 1600 240 {}
N 1220 90 1220 240 {}
N 1220 240 1220 320 {}
N 1220 320 1220 430 {}
N 1460 90 1460 240 {}
N 1460 240 1460 320 {}
N 1460 320 1460 430 {}
N 1220 320 1270 320 {}
N 1410 320 1460 320 {}
N 1040 -150 1040 -130 {}
N 1640 -150 1640 -130 {}
N 990 -100 1000 -100 {}
N 1680 -100 1690 -100 {}
N 1040 -70 1040 0 {}
N 1040 0 1040 60 {}
N 1040 60 1040 210 {}
N 1040 60 1180 60 {}
N 1640 -70 1640 0 {}
N 1640 0 1640 60 {}
N 1640 60 1640 210 {}
N 1500 60 1640 60 {}
N 1040 0 1090 0 {}
N 1590 0 1640 0 {}
N 700 80 700 100 {}
N 700 160 700 180 {}
N 630 130 660 130 {}
N 700 220 700 240 {}
N 700 300 700 320 {}
N 630 270 660 270 {}
N 700 360 700 380 {}
N 700 440 700 460 {}
N 630 410 660 410 {}
N 890 80 890 100 {}
N 890 160 890 180 {}
N 820 130 850 130 {}
N 890 220 890 240 {}
N 890 300 890 320 {}
N 820 270 850 270 {}
N 20 -460 120 -460 {}
N 120 -460 300 -460 {}
N 300 -460 480 -460 {}
N 480 -460 780 -460 {}
N 780 -460 1220 -460 {}
N 1220 -460 1460 -460 {}
N 1460 -460 1780 -460 {}
N 20 540 120 540 {}
N 120 540 300 540 {}
N 300 540 480 540 {}
N 480 540 1040 540 {}
N 1040 540 1220 540 {}
N 1220 540 1460 540 {}
N 1460 540 1640 540 {}
N 1640 540 1780 540 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 140 -390 0 1 {name=MPB1
W=2
L=4
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 280 -390 0 0 {name=MPB4
W=2
L=4
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 200 -430 0 1 {name=l1 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 460 0 0 {name=MNB1
W=1
L=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} 20 460 0 0 {name=p5 lab=nbias}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 280 460 0 0 {name=MNB3
W=8
L=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 350 200 0 1 {name=l2 sig_type=std_logic lab=nb2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 460 -390 0 0 {name=MPB2A
W=1
L=16
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 460 -290 0 0 {name=MPB2B
W=1
L=16
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 460 -190 0 0 {name=MPB3
W=1
L=6
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 460 0 1 {name=MNB2
W=1
L=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 530 200 0 1 {name=l3 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 550 460 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 530 -340 0 1 {name=l5 sig_type=std_logic lab=zq}
C {lab_pin.sym} 530 -240 0 1 {name=l6 sig_type=std_logic lab=zp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 760 -390 0 0 {name=MPT
W=20
L=4
body=vdda
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 730 -390 0 0 {name=l7 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 640 -200 0 0 {name=MPIP
W=80
L=1
body=tail
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 920 -200 0 1 {name=MPIN
W=80
L=1
body=tail
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 830 -300 0 1 {name=l8 sig_type=std_logic lab=tail}
C {ipin.sym} 620 -200 0 0 {name=p2 lab=inp}
C {ipin.sym} 940 -200 2 0 {name=p3 lab=inn}
C {lab_pin.sym} 660 -100 0 0 {name=l9 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 900 -100 0 1 {name=l10 sig_type=std_logic lab=foldr}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -390 0 1 {name=MPML
W=8
L=4
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1440 -390 0 0 {name=MPMR
W=8
L=4
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1340 -360 0 1 {name=l11 sig_type=std_logic lab=mir}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -290 0 1 {name=MPCL
W=8
L=8
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1440 -290 0 0 {name=MPCR
W=8
L=8
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1170 -340 0 0 {name=l12 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1510 -340 0 1 {name=l13 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1340 -260 0 1 {name=l14 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 60 0 0 {name=MNCL
W=8
L=2
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1480 60 0 1 {name=MNCR
W=8
L=2
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1170 -200 0 0 {name=l15 sig_type=std_logic lab=mir}
C {opin.sym} 1780 -200 0 0 {name=p4 lab=out}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1240 460 0 1 {name=MNSL
W=60
L=4
body=vss
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1440 460 0 0 {name=MNSR
W=60
L=4
body=vss
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1340 490 0 1 {name=l16 sig_type=std_logic lab=nb2}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1060 240 0 1 {name=MNGL
W=1
L=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1620 240 0 0 {name=MNGR
W=1
L=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 1270 320 0 1 {name=l17 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 1410 320 0 0 {name=l18 sig_type=std_logic lab=foldr}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1020 -100 0 0 {name=MPGL
W=2
L=8
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1660 -100 0 1 {name=MPGR
W=2
L=8
body=vdda
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1040 -150 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 -150 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 990 -100 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1690 -100 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1090 0 0 1 {name=l23 sig_type=std_logic lab=gcl}
C {lab_pin.sym} 1590 0 0 0 {name=l24 sig_type=std_logic lab=gcr}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 680 130 0 0 {name=MPDI
W=20
L=1
body=tail
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 700 80 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 180 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 630 130 0 0 {name=l27 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 680 270 0 0 {name=MPDM
W=8
L=4
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 700 220 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 320 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 630 270 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 680 410 0 0 {name=MPDC
W=8
L=8
body=vdda
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 700 360 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 460 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 630 410 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 870 130 0 0 {name=MNDS
W=8
L=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 890 80 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 180 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 130 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 870 270 0 0 {name=MNDC
W=8
L=2
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 890 220 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 320 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {iopin.sym} 20 -460 2 0 {name=p0 lab=vdda}
C {iopin.sym} 20 540 2 0 {name=p1 lab=vss}
