v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_supply_guard    VDDA-good and VDDL-good detector} -200 -420 0 0 0.6 0.6 {}
T {pd_guard is high, and supply_good low, while VDDA is below 2.85 V (ss, -40 C) to 2.06 V (ff, 125 C) or VDDL below
1.24 to 1.03 V. It drives set or clear of every level shifter and, down-shifted, holds the sequencer in reset.
It asserts about 1 us after a supply falls and releases 5 to 15 us after both are good. Every current comes from
the one stack: at most 0.16 uA from VDDA at any corner at 3.6 V. Branch currents at tt, 3.3 V, 27 C.} -200 -360 0 0 0.3 0.3 {}
T {Bias} -200 -140 0 0 0.45 0.45 {layer=4}
T {VDDA comparator} 260 -140 0 0 0.45 0.45 {layer=4}
T {VDDL comparator} 860 -140 0 0 0.45 0.45 {layer=4}
T {Logic (VDDA)} 1660 -140 0 0 0.45 0.45 {layer=4}
T {Release delay} 2360 -140 0 0 0.45 0.45 {layer=4}
T {Schmitt trigger} 2760 -140 0 0 0.45 0.45 {layer=4}
T {Outputs} 3460 -140 0 0 0.45 0.45 {layer=4}
T {Estimated wire loads} 1660 900 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -200 1600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 1640 0 0 {name=p1 lab=vddl}
C {iopin.sym} -200 1680 0 0 {name=p2 lab=vss}
N 20 -30 20 -70 {lab=vdda}
C {lab_pin.sym} 20 -70 0 1 {name=l0 sig_type=std_logic lab=vdda}
T {MPT1 to MPT16 0.42/20 in series, gates on c1:
a 15 to 30 MOhm source for the two diodes,
20 to 60 nA from 3.0 to 3.6 V at every corner} 90 -90 0 0 0.22 0.22 {layer=8}
T {35 nA} 90 600 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPT1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 0 -60 0 {lab=c1}
N 20 0 50 0 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 80 0 0 {name=MPT2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 80 -60 80 {lab=c1}
N 20 80 50 80 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPT3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 160 -60 160 {lab=c1}
N 20 160 50 160 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MPT4
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 240 -60 240 {lab=c1}
N 20 240 50 240 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPT5
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 320 -60 320 {lab=c1}
N 20 320 50 320 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPT6
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 400 -60 400 {lab=c1}
N 20 400 50 400 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPT7
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 480 -60 480 {lab=c1}
N 20 480 50 480 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MPT8
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 560 -60 560 {lab=c1}
N 20 560 50 560 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=MPT9
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 640 -60 640 {lab=c1}
N 20 640 50 640 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=MPT10
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 720 -60 720 {lab=c1}
N 20 720 50 720 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPT11
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 800 -60 800 {lab=c1}
N 20 800 50 800 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MPT12
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 880 -60 880 {lab=c1}
N 20 880 50 880 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MPT13
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 960 -60 960 {lab=c1}
N 20 960 50 960 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MPT14
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 1040 -60 1040 {lab=c1}
N 20 1040 50 1040 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=MPT15
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 1120 -60 1120 {lab=c1}
N 20 1120 50 1120 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPT16
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 1200 -60 1200 {lab=c1}
N 20 1200 50 1200 {lab=vdda}
N 20 30 20 50 {lab=t1}
N -60 0 -60 80 {lab=c1}
N 50 0 50 80 {lab=vdda}
N 20 110 20 130 {lab=t2}
N -60 80 -60 160 {lab=c1}
N 50 80 50 160 {lab=vdda}
N 20 190 20 210 {lab=t3}
N -60 160 -60 240 {lab=c1}
N 50 160 50 240 {lab=vdda}
N 20 270 20 290 {lab=t4}
N -60 240 -60 320 {lab=c1}
N 50 240 50 320 {lab=vdda}
N 20 350 20 370 {lab=t5}
N -60 320 -60 400 {lab=c1}
N 50 320 50 400 {lab=vdda}
N 20 430 20 450 {lab=t6}
N -60 400 -60 480 {lab=c1}
N 50 400 50 480 {lab=vdda}
N 20 510 20 530 {lab=t7}
N -60 480 -60 560 {lab=c1}
N 50 480 50 560 {lab=vdda}
N 20 590 20 610 {lab=t8}
N -60 560 -60 640 {lab=c1}
N 50 560 50 640 {lab=vdda}
N 20 670 20 690 {lab=t9}
N -60 640 -60 720 {lab=c1}
N 50 640 50 720 {lab=vdda}
N 20 750 20 770 {lab=t10}
N -60 720 -60 800 {lab=c1}
N 50 720 50 800 {lab=vdda}
N 20 830 20 850 {lab=t11}
N -60 800 -60 880 {lab=c1}
N 50 800 50 880 {lab=vdda}
N 20 910 20 930 {lab=t12}
N -60 880 -60 960 {lab=c1}
N 50 880 50 960 {lab=vdda}
N 20 990 20 1010 {lab=t13}
N -60 960 -60 1040 {lab=c1}
N 50 960 50 1040 {lab=vdda}
N 20 1070 20 1090 {lab=t14}
N -60 1040 -60 1120 {lab=c1}
N 50 1040 50 1120 {lab=vdda}
N 20 1150 20 1170 {lab=t15}
N -60 1120 -60 1200 {lab=c1}
N 50 1120 50 1200 {lab=vdda}
C {lab_pin.sym} -60 1200 0 0 {name=l1 sig_type=std_logic lab=c1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1320 0 0 {name=MND2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {MND2, MND1 0.42/20 diodes:
long, so they run near their
zero-TC density and c moves
less with temperature} 90 1400 0 0 0.22 0.22 {layer=8}
N 20 1230 20 1260 {lab=c}
N 20 1260 20 1290 {lab=c}
N -20 1320 -60 1320 {lab=c}
N -60 1320 -60 1260 {lab=c}
N -60 1260 20 1260 {lab=c}
N 20 1260 100 1260 {lab=c}
C {lab_pin.sym} 100 1260 0 1 {name=l2 sig_type=std_logic lab=c}
N 20 1320 50 1320 {lab=vss}
C {lab_pin.sym} 50 1320 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1440 0 0 {name=MND1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1350 20 1380 {lab=c1}
N 20 1380 20 1410 {lab=c1}
N -20 1440 -60 1440 {lab=c1}
N -60 1440 -60 1380 {lab=c1}
N -60 1380 20 1380 {lab=c1}
N 20 1380 100 1380 {lab=c1}
C {lab_pin.sym} 100 1380 0 1 {name=l4 sig_type=std_logic lab=c1}
N 20 1440 50 1440 {lab=vss}
C {lab_pin.sym} 50 1440 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 1470 20 1500 {lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 200 0 0 {name=MNF
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
T {MNF native 0.42/20: cf follows c
down by a native threshold} 340 100 0 0 0.22 0.22 {layer=8}
N 320 170 320 140 {lab=vdda}
C {lab_pin.sym} 320 140 0 1 {name=l11 sig_type=std_logic lab=vdda}
N 280 200 240 200 {lab=c}
C {lab_pin.sym} 240 200 0 0 {name=l12 sig_type=std_logic lab=c}
N 320 200 350 200 {lab=vss}
C {lab_pin.sym} 350 200 0 1 {name=l13 sig_type=std_logic lab=vss}
N 320 230 320 260 {lab=cf}
N 320 260 320 290 {lab=cf}
N 320 260 380 260 {lab=cf}
C {lab_pin.sym} 380 260 0 1 {name=l14 sig_type=std_logic lab=cf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 320 0 0 {name=MNFS2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 320 240 320 {lab=c1}
C {lab_pin.sym} 240 320 0 0 {name=l15 sig_type=std_logic lab=c1}
N 320 320 350 320 {lab=vss}
C {lab_pin.sym} 350 320 0 1 {name=l16 sig_type=std_logic lab=vss}
N 320 350 320 410 {lab=fs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=MNFS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 440 240 440 {lab=c1}
C {lab_pin.sym} 240 440 0 0 {name=l17 sig_type=std_logic lab=c1}
N 320 440 350 440 {lab=vss}
C {lab_pin.sym} 350 440 0 1 {name=l18 sig_type=std_logic lab=vss}
N 320 470 320 500 {lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l19 sig_type=std_logic lab=vss}
T {MNFS2, MNFS1 in series:
half the diode current} 240 520 0 0 0.22 0.22 {layer=8}
T {17 nA} 240 580 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=MPS
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPS 0.42/8: trips at
VDDA = cf + its threshold} 440 -60 0 0 0.22 0.22 {layer=8}
N 520 70 520 40 {lab=vdda}
C {lab_pin.sym} 520 40 0 1 {name=l20 sig_type=std_logic lab=vdda}
N 480 100 440 100 {lab=cf}
C {lab_pin.sym} 440 100 0 0 {name=l21 sig_type=std_logic lab=cf}
N 520 100 550 100 {lab=vdda}
C {lab_pin.sym} 550 100 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 100 0 0 {name=MPH
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPH, MPHS: on while
good, about 0.15 V of
hysteresis} 680 -60 0 0 0.22 0.22 {layer=8}
N 660 70 660 40 {lab=vdda}
C {lab_pin.sym} 660 40 0 1 {name=l23 sig_type=std_logic lab=vdda}
N 620 100 590 100 {lab=cf}
C {lab_pin.sym} 590 100 0 0 {name=l24 sig_type=std_logic lab=cf}
N 660 100 690 100 {lab=vdda}
C {lab_pin.sym} 690 100 0 1 {name=l25 sig_type=std_logic lab=vdda}
N 660 130 660 190 {lab=dh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 220 0 0 {name=MPHS
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 220 590 220 {lab=pd_guard}
C {lab_pin.sym} 590 220 0 0 {name=l26 sig_type=std_logic lab=pd_guard}
N 660 220 690 220 {lab=vdda}
C {lab_pin.sym} 690 220 0 1 {name=l27 sig_type=std_logic lab=vdda}
N 520 130 520 280 {lab=d}
N 520 280 520 290 {lab=d}
N 660 250 660 280 {lab=d}
N 660 280 520 280 {lab=d}
C {lab_pin.sym} 660 280 0 1 {name=l28 sig_type=std_logic lab=d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 320 0 0 {name=MNK2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 320 440 320 {lab=c1}
C {lab_pin.sym} 440 320 0 0 {name=l29 sig_type=std_logic lab=c1}
N 520 320 550 320 {lab=vss}
C {lab_pin.sym} 550 320 0 1 {name=l30 sig_type=std_logic lab=vss}
N 520 350 520 410 {lab=ks}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 440 0 0 {name=MNK1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 440 440 440 {lab=c1}
C {lab_pin.sym} 440 440 0 0 {name=l31 sig_type=std_logic lab=c1}
N 520 440 550 440 {lab=vss}
C {lab_pin.sym} 550 440 0 1 {name=l32 sig_type=std_logic lab=vss}
N 520 470 520 500 {lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l33 sig_type=std_logic lab=vss}
T {17 nA} 560 580 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MPL
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPL 0.42/20 from VDDL: k rises once
VDDL passes its threshold at 17 nA} 840 -60 0 0 0.22 0.22 {layer=8}
N 920 70 920 40 {lab=vddl}
C {lab_pin.sym} 920 40 0 1 {name=l34 sig_type=std_logic lab=vddl}
N 880 100 840 100 {lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l35 sig_type=std_logic lab=vss}
N 920 100 950 100 {lab=vddl}
C {lab_pin.sym} 950 100 0 1 {name=l36 sig_type=std_logic lab=vddl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 100 0 0 {name=MPLH
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPLH, MPLS: on while good,
about 0.15 V of hysteresis} 1080 -20 0 0 0.22 0.22 {layer=8}
N 1060 70 1060 40 {lab=vddl}
C {lab_pin.sym} 1060 40 0 1 {name=l37 sig_type=std_logic lab=vddl}
N 1020 100 990 100 {lab=vss}
C {lab_pin.sym} 990 100 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1060 100 1090 100 {lab=vddl}
C {lab_pin.sym} 1090 100 0 1 {name=l39 sig_type=std_logic lab=vddl}
N 1060 130 1060 190 {lab=kh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MPLS
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1020 220 990 220 {lab=pd_guard}
C {lab_pin.sym} 990 220 0 0 {name=l40 sig_type=std_logic lab=pd_guard}
N 1060 220 1090 220 {lab=vddl}
C {lab_pin.sym} 1090 220 0 1 {name=l41 sig_type=std_logic lab=vddl}
N 920 130 920 280 {lab=k}
N 920 280 920 290 {lab=k}
N 1060 250 1060 280 {lab=k}
N 1060 280 920 280 {lab=k}
C {lab_pin.sym} 1060 280 0 1 {name=l42 sig_type=std_logic lab=k}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 320 0 0 {name=MNL2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 880 320 840 320 {lab=c1}
C {lab_pin.sym} 840 320 0 0 {name=l43 sig_type=std_logic lab=c1}
N 920 320 950 320 {lab=vss}
C {lab_pin.sym} 950 320 0 1 {name=l44 sig_type=std_logic lab=vss}
N 920 350 920 410 {lab=ls}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 440 0 0 {name=MNL1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 880 440 840 440 {lab=c1}
C {lab_pin.sym} 840 440 0 0 {name=l45 sig_type=std_logic lab=c1}
N 920 440 950 440 {lab=vss}
C {lab_pin.sym} 950 440 0 1 {name=l46 sig_type=std_logic lab=vss}
N 920 470 920 500 {lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l47 sig_type=std_logic lab=vss}
T {17 nA from VDDL} 840 580 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=MPQ
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPQ: one MPB unit
pulls q up while
k is low} 1240 -60 0 0 0.22 0.22 {layer=8}
N 1220 70 1220 40 {lab=vdda}
C {lab_pin.sym} 1220 40 0 1 {name=l48 sig_type=std_logic lab=vdda}
N 1180 100 1150 100 {lab=pb}
C {lab_pin.sym} 1150 100 0 0 {name=l49 sig_type=std_logic lab=pb}
N 1220 100 1250 100 {lab=vdda}
C {lab_pin.sym} 1250 100 0 1 {name=l50 sig_type=std_logic lab=vdda}
N 1220 130 1220 210 {lab=q}
N 1220 210 1220 290 {lab=q}
N 1220 210 1280 210 {lab=q}
C {lab_pin.sym} 1280 210 0 1 {name=l51 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MNQ
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {MNQ 0.42/1: q low
once k passes its
threshold} 1240 360 0 0 0.22 0.22 {layer=8}
N 1180 320 1150 320 {lab=k}
C {lab_pin.sym} 1150 320 0 0 {name=l52 sig_type=std_logic lab=k}
N 1220 320 1250 320 {lab=vss}
C {lab_pin.sym} 1250 320 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1220 350 1220 380 {lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l54 sig_type=std_logic lab=vss}
T {8 nA} 1160 460 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MPB
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MPB: diode of the
PMOS bias line} 1440 -60 0 0 0.22 0.22 {layer=8}
N 1420 70 1420 40 {lab=vdda}
C {lab_pin.sym} 1420 40 0 1 {name=l55 sig_type=std_logic lab=vdda}
N 1420 100 1450 100 {lab=vdda}
C {lab_pin.sym} 1450 100 0 1 {name=l56 sig_type=std_logic lab=vdda}
N 1380 100 1360 100 {lab=pb}
N 1360 100 1360 160 {lab=pb}
N 1360 160 1420 160 {lab=pb}
N 1420 130 1420 160 {lab=pb}
N 1420 160 1420 290 {lab=pb}
N 1420 160 1480 160 {lab=pb}
C {lab_pin.sym} 1480 160 0 1 {name=l57 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=MNB4
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 320 1340 320 {lab=c1}
C {lab_pin.sym} 1340 320 0 0 {name=l58 sig_type=std_logic lab=c1}
N 1420 320 1450 320 {lab=vss}
C {lab_pin.sym} 1450 320 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 440 0 0 {name=MNB3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 440 1340 440 {lab=c1}
C {lab_pin.sym} 1340 440 0 0 {name=l60 sig_type=std_logic lab=c1}
N 1420 440 1450 440 {lab=vss}
C {lab_pin.sym} 1450 440 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 560 0 0 {name=MNB2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 560 1340 560 {lab=c1}
C {lab_pin.sym} 1340 560 0 0 {name=l62 sig_type=std_logic lab=c1}
N 1420 560 1450 560 {lab=vss}
C {lab_pin.sym} 1450 560 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 680 0 0 {name=MNB1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 680 1340 680 {lab=c1}
C {lab_pin.sym} 1340 680 0 0 {name=l64 sig_type=std_logic lab=c1}
N 1420 680 1450 680 {lab=vss}
C {lab_pin.sym} 1450 680 0 1 {name=l65 sig_type=std_logic lab=vss}
N 1420 350 1420 410 {lab=b3}
N 1420 470 1420 530 {lab=b2}
N 1420 590 1420 650 {lab=b1}
N 1420 710 1420 740 {lab=vss}
C {lab_pin.sym} 1420 740 0 1 {name=l66 sig_type=std_logic lab=vss}
T {MNB4 to MNB1 in series:
a quarter of the diode current} 1480 660 0 0 0.22 0.22 {layer=8}
T {8 nA} 1480 560 0 0 0.25 0.25 {layer=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 100 0 0 {name=MQBP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1780 70 1780 40 {lab=vdda}
C {lab_pin.sym} 1780 40 0 1 {name=l67 sig_type=std_logic lab=vdda}
N 1780 100 1810 100 {lab=vdda}
C {lab_pin.sym} 1810 100 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 220 0 0 {name=MQBN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1780 250 1780 280 {lab=vss}
C {lab_pin.sym} 1780 280 0 1 {name=l69 sig_type=std_logic lab=vss}
N 1780 220 1810 220 {lab=vss}
C {lab_pin.sym} 1810 220 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1740 100 1700 100 {lab=q}
N 1700 100 1700 220 {lab=q}
N 1700 220 1740 220 {lab=q}
N 1700 160 1660 160 {lab=q}
C {lab_pin.sym} 1660 160 0 0 {name=l71 sig_type=std_logic lab=q}
N 1780 130 1780 160 {lab=qb}
N 1780 160 1780 190 {lab=qb}
N 1780 160 1860 160 {lab=qb}
C {lab_pin.sym} 1860 160 0 1 {name=l72 sig_type=std_logic lab=qb}
T {logic devices 0.42/1:
long, so a slow input
draws little crowbar} 1700 320 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 100 0 0 {name=MFP1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2020 70 2020 40 {lab=vdda}
C {lab_pin.sym} 2020 40 0 1 {name=l73 sig_type=std_logic lab=vdda}
N 2020 100 2050 100 {lab=vdda}
C {lab_pin.sym} 2050 100 0 1 {name=l74 sig_type=std_logic lab=vdda}
N 1980 100 1950 100 {lab=d}
C {lab_pin.sym} 1950 100 0 0 {name=l75 sig_type=std_logic lab=d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 100 0 0 {name=MFP2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2160 70 2160 40 {lab=vdda}
C {lab_pin.sym} 2160 40 0 1 {name=l76 sig_type=std_logic lab=vdda}
N 2160 100 2190 100 {lab=vdda}
C {lab_pin.sym} 2190 100 0 1 {name=l77 sig_type=std_logic lab=vdda}
N 2120 100 2090 100 {lab=qb}
C {lab_pin.sym} 2090 100 0 0 {name=l78 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 220 0 0 {name=MFN1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1980 220 1950 220 {lab=d}
C {lab_pin.sym} 1950 220 0 0 {name=l79 sig_type=std_logic lab=d}
N 2020 220 2050 220 {lab=vss}
C {lab_pin.sym} 2050 220 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 340 0 0 {name=MFN2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1980 340 1950 340 {lab=qb}
C {lab_pin.sym} 1950 340 0 0 {name=l81 sig_type=std_logic lab=qb}
N 2020 340 2050 340 {lab=vss}
C {lab_pin.sym} 2050 340 0 1 {name=l82 sig_type=std_logic lab=vss}
N 2020 370 2020 400 {lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2020 130 2020 160 {lab=fr}
N 2020 160 2020 190 {lab=fr}
N 2160 130 2160 160 {lab=fr}
N 2160 160 2020 160 {lab=fr}
N 2160 160 2200 160 {lab=fr}
C {lab_pin.sym} 2200 160 0 1 {name=l84 sig_type=std_logic lab=fr}
N 2020 250 2020 310 {lab=fx}
T {fr low: both supplies good} 1960 440 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 100 0 0 {name=MGP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2320 70 2320 40 {lab=vdda}
C {lab_pin.sym} 2320 40 0 1 {name=l85 sig_type=std_logic lab=vdda}
N 2320 100 2350 100 {lab=vdda}
C {lab_pin.sym} 2350 100 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 220 0 0 {name=MGN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2320 250 2320 280 {lab=vss}
C {lab_pin.sym} 2320 280 0 1 {name=l87 sig_type=std_logic lab=vss}
N 2320 220 2350 220 {lab=vss}
C {lab_pin.sym} 2350 220 0 1 {name=l88 sig_type=std_logic lab=vss}
N 2280 100 2240 100 {lab=fr}
N 2240 100 2240 220 {lab=fr}
N 2240 220 2280 220 {lab=fr}
N 2240 160 2200 160 {lab=fr}
N 2320 130 2320 160 {lab=gr}
N 2320 160 2320 190 {lab=gr}
N 2320 160 2400 160 {lab=gr}
C {lab_pin.sym} 2400 160 0 1 {name=l90 sig_type=std_logic lab=gr}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 100 0 0 {name=MHP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MHP 1/0.5: h to VDDA
within 0.1 us of a fault} 2460 -60 0 0 0.22 0.22 {layer=8}
N 2540 70 2540 40 {lab=vdda}
C {lab_pin.sym} 2540 40 0 1 {name=l91 sig_type=std_logic lab=vdda}
N 2540 100 2570 100 {lab=vdda}
C {lab_pin.sym} 2570 100 0 1 {name=l92 sig_type=std_logic lab=vdda}
N 2500 100 2470 100 {lab=gr}
C {lab_pin.sym} 2470 100 0 0 {name=l93 sig_type=std_logic lab=gr}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 220 0 0 {name=MHN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2500 220 2470 220 {lab=gr}
C {lab_pin.sym} 2470 220 0 0 {name=l94 sig_type=std_logic lab=gr}
N 2540 220 2570 220 {lab=vss}
C {lab_pin.sym} 2570 220 0 1 {name=l95 sig_type=std_logic lab=vss}
N 2540 130 2540 160 {lab=h}
N 2540 160 2540 190 {lab=h}
N 2540 160 2680 160 {lab=h}
N 2680 130 2680 160 {lab=h}
C {lab_pin.sym} 2680 160 0 1 {name=l96 sig_type=std_logic lab=h}
N 2540 250 2540 310 {lab=hx}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 340 0 0 {name=MHS2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2500 340 2470 340 {lab=c1}
C {lab_pin.sym} 2470 340 0 0 {name=l97 sig_type=std_logic lab=c1}
N 2540 340 2570 340 {lab=vss}
C {lab_pin.sym} 2570 340 0 1 {name=l98 sig_type=std_logic lab=vss}
N 2540 370 2540 430 {lab=hs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 460 0 0 {name=MHS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2500 460 2470 460 {lab=c1}
C {lab_pin.sym} 2470 460 0 0 {name=l99 sig_type=std_logic lab=c1}
N 2540 460 2570 460 {lab=vss}
C {lab_pin.sym} 2570 460 0 1 {name=l100 sig_type=std_logic lab=vss}
N 2540 490 2540 520 {lab=vss}
C {lab_pin.sym} 2540 520 0 1 {name=l101 sig_type=std_logic lab=vss}
T {MHS2, MHS1: h falls at about
17 nA, so supply_good rises
about 5 us after the last fault} 2460 560 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 100 0 0 {name=CH model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2680 70 2680 40 {lab=vdda}
C {lab_pin.sym} 2680 40 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {CH 5 x 5 um, 55 fF to VDDA:
h rises with VDDA, so the
guard powers up asserted} 2720 180 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3020 -30 3020 -60 {lab=vdda}
C {lab_pin.sym} 3020 -60 0 1 {name=l103 sig_type=std_logic lab=vdda}
N 3020 0 3050 0 {lab=vdda}
C {lab_pin.sym} 3050 0 0 1 {name=l104 sig_type=std_logic lab=vdda}
N 2980 0 2950 0 {lab=h}
C {lab_pin.sym} 2950 0 0 0 {name=l105 sig_type=std_logic lab=h}
N 3020 30 3020 60 {lab=sm1}
N 3020 60 3020 90 {lab=sm1}
N 3020 60 3080 60 {lab=sm1}
C {lab_pin.sym} 3080 60 0 1 {name=l106 sig_type=std_logic lab=sm1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 120 0 0 {name=MS2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3020 120 3050 120 {lab=vdda}
C {lab_pin.sym} 3050 120 0 1 {name=l107 sig_type=std_logic lab=vdda}
N 2980 120 2950 120 {lab=h}
C {lab_pin.sym} 2950 120 0 0 {name=l108 sig_type=std_logic lab=h}
N 3020 150 3020 180 {lab=sg}
N 3020 180 3020 210 {lab=sg}
N 3020 180 3100 180 {lab=sg}
C {lab_pin.sym} 3100 180 0 1 {name=l109 sig_type=std_logic lab=sg}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 240 0 0 {name=MS4
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3020 240 3050 240 {lab=vss}
C {lab_pin.sym} 3050 240 0 1 {name=l110 sig_type=std_logic lab=vss}
N 2980 240 2950 240 {lab=h}
C {lab_pin.sym} 2950 240 0 0 {name=l111 sig_type=std_logic lab=h}
N 3020 270 3020 300 {lab=sn1}
N 3020 300 3020 330 {lab=sn1}
N 3020 300 3080 300 {lab=sn1}
C {lab_pin.sym} 3080 300 0 1 {name=l112 sig_type=std_logic lab=sn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 360 0 0 {name=MS5
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3020 360 3050 360 {lab=vss}
C {lab_pin.sym} 3050 360 0 1 {name=l113 sig_type=std_logic lab=vss}
N 2980 360 2950 360 {lab=h}
C {lab_pin.sym} 2950 360 0 0 {name=l114 sig_type=std_logic lab=h}
N 3020 390 3020 420 {lab=vss}
C {lab_pin.sym} 3020 420 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 60 0 0 {name=MS3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3220 30 3220 0 {lab=sm1}
C {lab_pin.sym} 3220 0 0 1 {name=l116 sig_type=std_logic lab=sm1}
N 3220 90 3220 120 {lab=vss}
C {lab_pin.sym} 3220 120 0 1 {name=l117 sig_type=std_logic lab=vss}
N 3220 60 3250 60 {lab=vdda}
C {lab_pin.sym} 3250 60 0 1 {name=l118 sig_type=std_logic lab=vdda}
N 3180 60 3150 60 {lab=sg}
C {lab_pin.sym} 3150 60 0 0 {name=l119 sig_type=std_logic lab=sg}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 300 0 0 {name=MS6
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3220 270 3220 240 {lab=vdda}
C {lab_pin.sym} 3220 240 0 1 {name=l120 sig_type=std_logic lab=vdda}
N 3220 330 3220 360 {lab=sn1}
C {lab_pin.sym} 3220 360 0 1 {name=l121 sig_type=std_logic lab=sn1}
N 3220 300 3250 300 {lab=vss}
C {lab_pin.sym} 3250 300 0 1 {name=l122 sig_type=std_logic lab=vss}
N 3180 300 3150 300 {lab=sg}
C {lab_pin.sym} 3150 300 0 0 {name=l123 sig_type=std_logic lab=sg}
T {MS3, MS6 feed back sg:
about 0.6 V of hysteresis
on the slow edge of h} 3140 420 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3560 100 0 0 {name=MO1P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3580 70 3580 40 {lab=vdda}
C {lab_pin.sym} 3580 40 0 1 {name=l124 sig_type=std_logic lab=vdda}
N 3580 100 3610 100 {lab=vdda}
C {lab_pin.sym} 3610 100 0 1 {name=l125 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3560 220 0 0 {name=MO1N
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3580 250 3580 280 {lab=vss}
C {lab_pin.sym} 3580 280 0 1 {name=l126 sig_type=std_logic lab=vss}
N 3580 220 3610 220 {lab=vss}
C {lab_pin.sym} 3610 220 0 1 {name=l127 sig_type=std_logic lab=vss}
N 3540 100 3500 100 {lab=sg}
N 3500 100 3500 220 {lab=sg}
N 3500 220 3540 220 {lab=sg}
N 3500 160 3460 160 {lab=sg}
C {lab_pin.sym} 3460 160 0 0 {name=l128 sig_type=std_logic lab=sg}
N 3580 130 3580 160 {lab=pd_guard}
N 3580 160 3580 190 {lab=pd_guard}
N 3580 160 3660 160 {lab=pd_guard}
C {lab_pin.sym} 3660 160 0 1 {name=l129 sig_type=std_logic lab=pd_guard}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 100 0 0 {name=MO2P
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3820 70 3820 40 {lab=vdda}
C {lab_pin.sym} 3820 40 0 1 {name=l130 sig_type=std_logic lab=vdda}
N 3820 100 3850 100 {lab=vdda}
C {lab_pin.sym} 3850 100 0 1 {name=l131 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 220 0 0 {name=MO2N
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3820 250 3820 280 {lab=vss}
C {lab_pin.sym} 3820 280 0 1 {name=l132 sig_type=std_logic lab=vss}
N 3820 220 3850 220 {lab=vss}
C {lab_pin.sym} 3850 220 0 1 {name=l133 sig_type=std_logic lab=vss}
N 3780 100 3740 100 {lab=pd_guard}
N 3740 100 3740 220 {lab=pd_guard}
N 3740 220 3780 220 {lab=pd_guard}
N 3740 160 3700 160 {lab=pd_guard}
C {lab_pin.sym} 3700 160 0 0 {name=l134 sig_type=std_logic lab=pd_guard}
N 3820 130 3820 160 {lab=supply_good}
N 3820 160 3820 190 {lab=supply_good}
N 3820 160 3900 160 {lab=supply_good}
C {lab_pin.sym} 3900 160 0 1 {name=l135 sig_type=std_logic lab=supply_good}
T {MO1P 2/0.5, MO1N 1/0.5: drive
eight set or clear gates and
about 30 fF of route} 3500 320 0 0 0.22 0.22 {layer=8}
C {opin.sym} 3560 480 0 0 {name=p3 lab=pd_guard}
C {opin.sym} 3560 520 0 0 {name=p4 lab=supply_good}
C {capa.sym} 1720 1000 0 0 {name=CW_c1 value=20f m=1}
N 1720 970 1720 950 {lab=c1}
C {lab_pin.sym} 1720 950 0 1 {name=l136 sig_type=std_logic lab=c1}
N 1720 1030 1720 1050 {lab=vss}
C {lab_pin.sym} 1720 1050 0 1 {name=l137 sig_type=std_logic lab=vss}
C {capa.sym} 1880 1000 0 0 {name=CW_cf value=5f m=1}
N 1880 970 1880 950 {lab=cf}
C {lab_pin.sym} 1880 950 0 1 {name=l138 sig_type=std_logic lab=cf}
N 1880 1030 1880 1050 {lab=vss}
C {lab_pin.sym} 1880 1050 0 1 {name=l139 sig_type=std_logic lab=vss}
C {capa.sym} 2040 1000 0 0 {name=CW_pb value=5f m=1}
N 2040 970 2040 950 {lab=pb}
C {lab_pin.sym} 2040 950 0 1 {name=l140 sig_type=std_logic lab=pb}
N 2040 1030 2040 1050 {lab=vss}
C {lab_pin.sym} 2040 1050 0 1 {name=l141 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1000 0 0 {name=CW_d value=2f m=1}
N 2200 970 2200 950 {lab=d}
C {lab_pin.sym} 2200 950 0 1 {name=l142 sig_type=std_logic lab=d}
N 2200 1030 2200 1050 {lab=vss}
C {lab_pin.sym} 2200 1050 0 1 {name=l143 sig_type=std_logic lab=vss}
C {capa.sym} 2360 1000 0 0 {name=CW_k value=2f m=1}
N 2360 970 2360 950 {lab=k}
C {lab_pin.sym} 2360 950 0 1 {name=l144 sig_type=std_logic lab=k}
N 2360 1030 2360 1050 {lab=vss}
C {lab_pin.sym} 2360 1050 0 1 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 2520 1000 0 0 {name=CW_q value=2f m=1}
N 2520 970 2520 950 {lab=q}
C {lab_pin.sym} 2520 950 0 1 {name=l146 sig_type=std_logic lab=q}
N 2520 1030 2520 1050 {lab=vss}
C {lab_pin.sym} 2520 1050 0 1 {name=l147 sig_type=std_logic lab=vss}
C {capa.sym} 2680 1000 0 0 {name=CW_h value=2f m=1}
N 2680 970 2680 950 {lab=h}
C {lab_pin.sym} 2680 950 0 1 {name=l148 sig_type=std_logic lab=h}
N 2680 1030 2680 1050 {lab=vss}
C {lab_pin.sym} 2680 1050 0 1 {name=l149 sig_type=std_logic lab=vss}
C {capa.sym} 2840 1000 0 0 {name=CW_pd_guard value=5f m=1}
N 2840 970 2840 950 {lab=pd_guard}
C {lab_pin.sym} 2840 950 0 1 {name=l150 sig_type=std_logic lab=pd_guard}
N 2840 1030 2840 1050 {lab=vss}
C {lab_pin.sym} 2840 1050 0 1 {name=l151 sig_type=std_logic lab=vss}
T {c1 runs to every sink of the cell, about 200 um; cf, pb and pd_guard about 50 um;
the others about 20 um; 0.1 fF per um} 1700 1100 0 0 0.22 0.22 {layer=8}
C {lab_pin.sym} 50 1200 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 220 0 0 {name=MGA
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4020 190 4020 160 {lab=alive}
C {lab_pin.sym} 4020 160 0 1 {name=l152 sig_type=std_logic lab=alive}
N 3980 220 3960 220 {lab=pd_guard}
C {lab_pin.sym} 3960 220 0 0 {name=l153 sig_type=std_logic lab=pd_guard}
N 4020 250 4020 280 {lab=vss}
C {lab_pin.sym} 4020 280 0 1 {name=l154 sig_type=std_logic lab=vss}
N 4020 220 4050 220 {lab=vss}
C {lab_pin.sym} 4050 220 0 1 {name=l155 sig_type=std_logic lab=vss}
T {MGA 4/0.5: holds the start-up's alive
low while the guard holds the macro,
from about 1 V of VDDA, before the level
shifters can pull the start-up's own
alive pull-down on} 3940 320 0 0 0.22 0.22 {layer=8}
C {iopin.sym} 3560 560 0 0 {name=p5 lab=alive}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 220 0 0 {name=MGR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4420 190 4420 160 {lab=ready}
C {lab_pin.sym} 4420 160 0 1 {name=l156 sig_type=std_logic lab=ready}
N 4380 220 4360 220 {lab=pd_guard}
C {lab_pin.sym} 4360 220 0 0 {name=l157 sig_type=std_logic lab=pd_guard}
N 4420 250 4420 280 {lab=vss}
C {lab_pin.sym} 4420 280 0 1 {name=l158 sig_type=std_logic lab=vss}
N 4420 220 4450 220 {lab=vss}
C {lab_pin.sym} 4450 220 0 1 {name=l159 sig_type=std_logic lab=vss}
T {MGR 1/0.5: holds READY at VSS while
the guard holds the macro; with VDDL
missing nothing else drives it. Short
against the 1.8 V output buffer for the
few ns until the sequencer's reset
reaches it; leaks pA when off} 4340 320 0 0 0.22 0.22 {layer=8}
C {iopin.sym} 3560 600 0 0 {name=p6 lab=ready}
