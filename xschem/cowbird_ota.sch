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
L 4 40 580 1760 580 {dash=5}
L 4 1760 580 1760 800 {dash=5}
L 4 40 800 1760 800 {dash=5}
L 4 40 580 40 800 {dash=5}
T {cowbird_ota    error amplifier: PMOS-input folded cascode, regulated NMOS cascodes,
wide-swing PMOS mirror, 5 V devices. Currents at the nominal 0.5 uA nbias unit (0.57 uA at tt).} 40 -700 0 0 0.4 0.4 {}
T {Bias, from the core's nbias} 50 -570 0 0 0.45 0.45 {layer=4}
T {MPB1 2/4: pb diode,
the tail's unit} 130 -310 0 0 0.22 0.22 {layer=8}
T {MPB4 2/4: one
pb unit to nb2} 310 -310 0 0 0.22 0.22 {layer=8}
T {MPB2 0.5/16:
triode, mirror
drop 0.3 to
0.55 V
MPB3 0.5/3:
cascode
replica} 490 -200 0 0 0.22 0.22 {layer=8}
T {MNB1 1/4: one unit
of the core's nbias
diode (1/4)} 130 370 0 0 0.22 0.22 {layer=8}
T {MNB3 2 x 4/4: nb2
diode, 16 x the W/L
of MNB1, so about
0.1 V less overdrive} 310 210 0 0 0.22 0.22 {layer=8}
T {MNB2 0.5/4:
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
T {MPML, MPMR 8/4:
wide, low vdsat} 1550 -410 0 0 0.22 0.22 {layer=8}
T {MPCL, MPCR 4/4: L = 4,
no substrate current
at 2.8 V drop} 1550 -300 0 0 0.22 0.22 {layer=8}
T {MNCL, MNCR 8/2: wide, low
vdsat: linear down to
0.3 V out at 125 C} 1250 90 0 0 0.22 0.22 {layer=8}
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
T {out: 30 fF or less} 1520 -240 0 0 0.25 0.25 {layer=7}
T {Estimated wire loads, dropped once the layout is extracted: 0.1 fF per um of route, at least 2 fF per net that leaves a group} 50 590 0 0 0.45 0.45 {layer=4}
T {3 fF: 30 um,
to the port} 110 760 0 0 0.22 0.22 {layer=8}
T {3 fF: 30 um,
pair to sink} 240 760 0 0 0.22 0.22 {layer=8}
T {3 fF: 30 um,
pair to sink} 370 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 15 um,
tail to pair} 500 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 20 um,
port to pair} 630 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 20 um,
port to pair} 760 760 0 0 0.22 0.22 {layer=8}
T {5 fF: 50 um,
bias to tail,
booster loads} 890 760 0 0 0.22 0.22 {layer=8}
T {3 fF: 30 um,
bias to sinks} 1020 760 0 0 0.22 0.22 {layer=8}
T {3 fF: 30 um,
bias to
cascodes} 1150 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 20 um,
port to bias} 1280 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 15 um,
cascode to
mirror} 1410 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 15 um,
booster to
cascode} 1540 760 0 0 0.22 0.22 {layer=8}
T {2 fF: 15 um,
booster to
cascode} 1670 760 0 0 0.22 0.22 {layer=8}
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
N 420 -390 440 -390 {}
N 420 -390 420 -290 {}
N 420 -290 440 -290 {}
N 420 -290 420 -230 {}
N 420 -230 480 -230 {}
N 480 490 480 540 {}
N 480 -260 480 -230 {}
N 480 -230 480 200 {}
N 480 200 480 430 {}
N 480 200 530 200 {}
N 520 460 550 460 {}
N 480 -340 530 -340 {}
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
N 100 650 100 670 {}
N 100 730 100 750 {}
N 230 650 230 670 {}
N 230 730 230 750 {}
N 360 650 360 670 {}
N 360 730 360 750 {}
N 490 650 490 670 {}
N 490 730 490 750 {}
N 620 650 620 670 {}
N 620 730 620 750 {}
N 750 650 750 670 {}
N 750 730 750 750 {}
N 880 650 880 670 {}
N 880 730 880 750 {}
N 1010 650 1010 670 {}
N 1010 730 1010 750 {}
N 1140 650 1140 670 {}
N 1140 730 1140 750 {}
N 1270 650 1270 670 {}
N 1270 730 1270 750 {}
N 1400 650 1400 670 {}
N 1400 730 1400 750 {}
N 1530 650 1530 670 {}
N 1530 730 1530 750 {}
N 1660 650 1660 670 {}
N 1660 730 1660 750 {}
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 460 -390 0 0 {name=MPB2
W=0.5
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 460 -290 0 0 {name=MPB3
W=0.5
L=3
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
W=0.5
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
C {lab_pin.sym} 530 200 0 1 {name=l3 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 550 460 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 530 -340 0 1 {name=l5 sig_type=std_logic lab=zp}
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
C {lab_pin.sym} 730 -390 0 0 {name=l6 sig_type=std_logic lab=pb}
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
C {lab_pin.sym} 830 -300 0 1 {name=l7 sig_type=std_logic lab=tail}
C {ipin.sym} 620 -200 0 0 {name=p2 lab=inp}
C {ipin.sym} 940 -200 2 0 {name=p3 lab=inn}
C {lab_pin.sym} 660 -100 0 0 {name=l8 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 900 -100 0 1 {name=l9 sig_type=std_logic lab=foldr}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -390 0 1 {name=MPML
W=8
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1440 -390 0 0 {name=MPMR
W=8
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
C {lab_pin.sym} 1340 -360 0 1 {name=l10 sig_type=std_logic lab=mir}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -290 0 1 {name=MPCL
W=4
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1440 -290 0 0 {name=MPCR
W=4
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
C {lab_pin.sym} 1170 -340 0 0 {name=l11 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1510 -340 0 1 {name=l12 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1340 -260 0 1 {name=l13 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 60 0 0 {name=MNCL
W=8
L=2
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1480 60 0 1 {name=MNCR
W=8
L=2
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
C {lab_pin.sym} 1170 -200 0 0 {name=l14 sig_type=std_logic lab=mir}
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
C {lab_pin.sym} 1340 490 0 1 {name=l15 sig_type=std_logic lab=nb2}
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
C {lab_pin.sym} 1270 320 0 1 {name=l16 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 1410 320 0 0 {name=l17 sig_type=std_logic lab=foldr}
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
C {lab_pin.sym} 1040 -150 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 -150 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 990 -100 0 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1690 -100 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1090 0 0 1 {name=l22 sig_type=std_logic lab=gcl}
C {lab_pin.sym} 1590 0 0 0 {name=l23 sig_type=std_logic lab=gcr}
C {capa.sym} 100 700 0 0 {name=CW_out m=1 value=3f}
C {lab_pin.sym} 100 650 0 1 {name=l24 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 750 0 1 {name=l25 sig_type=std_logic lab=vss}
C {capa.sym} 230 700 0 0 {name=CW_foldl m=1 value=3f}
C {lab_pin.sym} 230 650 0 1 {name=l26 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 230 750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {capa.sym} 360 700 0 0 {name=CW_foldr m=1 value=3f}
C {lab_pin.sym} 360 650 0 1 {name=l28 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 360 750 0 1 {name=l29 sig_type=std_logic lab=vss}
C {capa.sym} 490 700 0 0 {name=CW_tail m=1 value=2f}
C {lab_pin.sym} 490 650 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 490 750 0 1 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 620 700 0 0 {name=CW_inp m=1 value=2f}
C {lab_pin.sym} 620 650 0 1 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 750 0 1 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 750 700 0 0 {name=CW_inn m=1 value=2f}
C {lab_pin.sym} 750 650 0 1 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 750 750 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 880 700 0 0 {name=CW_pb m=1 value=5f}
C {lab_pin.sym} 880 650 0 1 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 750 0 1 {name=l37 sig_type=std_logic lab=vss}
C {capa.sym} 1010 700 0 0 {name=CW_nb2 m=1 value=3f}
C {lab_pin.sym} 1010 650 0 1 {name=l38 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1010 750 0 1 {name=l39 sig_type=std_logic lab=vss}
C {capa.sym} 1140 700 0 0 {name=CW_pcas m=1 value=3f}
C {lab_pin.sym} 1140 650 0 1 {name=l40 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1140 750 0 1 {name=l41 sig_type=std_logic lab=vss}
C {capa.sym} 1270 700 0 0 {name=CW_nbias m=1 value=2f}
C {lab_pin.sym} 1270 650 0 1 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1270 750 0 1 {name=l43 sig_type=std_logic lab=vss}
C {capa.sym} 1400 700 0 0 {name=CW_mir m=1 value=2f}
C {lab_pin.sym} 1400 650 0 1 {name=l44 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1400 750 0 1 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} 1530 700 0 0 {name=CW_gcl m=1 value=2f}
C {lab_pin.sym} 1530 650 0 1 {name=l46 sig_type=std_logic lab=gcl}
C {lab_pin.sym} 1530 750 0 1 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 1660 700 0 0 {name=CW_gcr m=1 value=2f}
C {lab_pin.sym} 1660 650 0 1 {name=l48 sig_type=std_logic lab=gcr}
C {lab_pin.sym} 1660 750 0 1 {name=l49 sig_type=std_logic lab=vss}
C {iopin.sym} 20 -460 2 0 {name=p0 lab=vdda}
C {iopin.sym} 20 540 2 0 {name=p1 lab=vss}
