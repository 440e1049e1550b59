v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_az_switch    offset storage and auto-zero switches} -200 -300 0 0 0.6 0.6 {}
T {Switches are nfet_g5v0d10v5 with gates driven 0 to VDDA by the level shifters. Each dummy has D and S on the node
whose charge it cancels and its gate on the complement of its switch.} -200 -230 0 0 0.3 0.3 {}
T {Zero phase (S1, S2)} -200 -140 0 0 0.45 0.45 {layer=4}
T {Amplify phase (S3, S4)} -100 430 0 0 0.45 0.45 {layer=4}
T {C_os} 360 170 0 0 0.45 0.45 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS1
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {S1: small, its channel
charge lands on C_os} 40 45 0 0 0.25 0.25 {layer=8}
N -20 0 -60 0 {lab=s1}
C {ipin.sym} -60 0 0 0 {name=p5 lab=s1}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MS1D
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {dummy, 0.7 of S1, leaves +0.07 mV
(0.83 of S1 gave +0.13 mV)} 280 45 0 0 0.25 0.25 {layer=8}
N 220 0 180 0 {lab=s1_b}
C {ipin.sym} 180 0 0 0 {name=p6 lab=s1_b}
N 260 0 290 0 {lab=vss}
C {lab_pin.sym} 290 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N 260 -30 260 -60 {lab=inn}
C {lab_pin.sym} 260 -60 0 0 {name=l3 sig_type=std_logic lab=inn}
N 20 30 20 120 {lab=inn}
N 20 120 260 120 {lab=inn}
N 260 30 260 120 {lab=inn}
N 260 120 400 120 {lab=inn}
N 400 120 540 120 {lab=inn}
N 540 120 680 120 {lab=inn}
N 680 120 820 120 {lab=inn}
N 820 120 880 120 {lab=inn}
C {iopin.sym} 880 120 0 0 {name=p1 lab=inn}
N 20 -30 20 -80 {lab=out}
N 20 -80 -140 -80 {lab=out}
N -140 -80 -140 200 {lab=out}
N -140 200 -140 520 {lab=out}
N -140 520 20 520 {lab=out}
N 20 520 20 570 {lab=out}
N -140 200 -200 200 {lab=out}
C {iopin.sym} -200 200 0 1 {name=p0 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 0 2 1 {name=MS2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {S2: about 10 kOhm on,
the plate settles to A
well within the phase} 980 45 0 0 0.25 0.25 {layer=8}
N 920 0 880 0 {lab=s2}
C {ipin.sym} 880 0 0 0 {name=p7 lab=s2}
N 960 0 990 0 {lab=vss}
C {lab_pin.sym} 990 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 2 1 {name=MS2D
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {dummy on A, 0.6 of S2: A and B
step together at the S2 to S3
handover (3 mV VREF dip without)} 1240 45 0 0 0.25 0.25 {layer=8}
N 1180 0 1140 0 {lab=s2_b}
C {ipin.sym} 1140 0 0 0 {name=p8 lab=s2_b}
N 1220 0 1250 0 {lab=vss}
C {lab_pin.sym} 1250 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 1220 30 1220 60 {lab=a}
C {lab_pin.sym} 1220 60 0 0 {name=l6 sig_type=std_logic lab=a}
N 960 -30 960 -80 {lab=a}
N 960 -80 1220 -80 {lab=a}
N 1220 -80 1220 -30 {lab=a}
N 1220 -80 1280 -80 {lab=a}
C {iopin.sym} 1280 -80 0 0 {name=p3 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=COS0 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 240 0 0 {name=COS1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 240 0 0 {name=COS2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 240 0 0 {name=COS3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {four 27 x 27 um units, 5.9 pF typical and
5.2 pF at low cap, top plate (c0) on inn.
5 pF keeps the S1 step and kT/C small.} 380 390 0 0 0.25 0.25 {layer=8}
N 400 120 400 210 {lab=inn}
N 540 120 540 210 {lab=inn}
N 680 120 680 210 {lab=inn}
N 820 120 820 210 {lab=inn}
N 400 270 400 360 {lab=plate}
N 540 270 540 360 {lab=plate}
N 680 270 680 360 {lab=plate}
N 820 270 820 360 {lab=plate}
N 400 360 540 360 {lab=plate}
N 540 360 680 360 {lab=plate}
N 680 360 820 360 {lab=plate}
N 820 360 960 360 {lab=plate}
C {lab_pin.sym} 960 360 0 1 {name=l7 sig_type=std_logic lab=plate}
N 960 30 960 360 {lab=plate}
N 960 360 960 570 {lab=plate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 600 0 0 {name=MS3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {S3: as S2, so their plate
charges cancel at the handover} 980 645 0 0 0.25 0.25 {layer=8}
N 920 600 880 600 {lab=s3}
C {ipin.sym} 880 600 0 0 {name=p9 lab=s3}
N 960 600 990 600 {lab=vss}
C {lab_pin.sym} 990 600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MS3D
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {dummy on B, as for S2} 1240 645 0 0 0.25 0.25 {layer=8}
N 1180 600 1140 600 {lab=s3_b}
C {ipin.sym} 1140 600 0 0 {name=p10 lab=s3_b}
N 1220 600 1250 600 {lab=vss}
C {lab_pin.sym} 1250 600 0 1 {name=l9 sig_type=std_logic lab=vss}
N 1220 570 1220 540 {lab=b}
C {lab_pin.sym} 1220 540 0 0 {name=l10 sig_type=std_logic lab=b}
N 960 630 960 680 {lab=b}
N 960 680 1220 680 {lab=b}
N 1220 680 1220 630 {lab=b}
N 1220 680 1280 680 {lab=b}
C {iopin.sym} 1280 680 0 0 {name=p4 lab=b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MS4
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {S4: small, its charge
lands on C_hold} 40 645 0 0 0.25 0.25 {layer=8}
N -20 600 -60 600 {lab=s4}
C {ipin.sym} -60 600 0 0 {name=p11 lab=s4}
N 20 600 50 600 {lab=vss}
C {lab_pin.sym} 50 600 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 600 0 0 {name=MS4D
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {dummy, smallest width,
as for S1} 280 645 0 0 0.25 0.25 {layer=8}
N 220 600 180 600 {lab=s4_b}
C {ipin.sym} 180 600 0 0 {name=p12 lab=s4_b}
N 260 600 290 600 {lab=vss}
C {lab_pin.sym} 290 600 0 1 {name=l12 sig_type=std_logic lab=vss}
N 260 570 260 540 {lab=ng}
C {lab_pin.sym} 260 540 0 0 {name=l13 sig_type=std_logic lab=ng}
N 20 630 20 680 {lab=ng}
N 20 680 260 680 {lab=ng}
N 260 680 260 630 {lab=ng}
N 260 680 320 680 {lab=ng}
C {iopin.sym} 320 680 0 0 {name=p2 lab=ng}
C {iopin.sym} 520 620 0 1 {name=p13 lab=vss}
N 520 620 560 620 {lab=vss}
C {lab_pin.sym} 560 620 0 1 {name=l14 sig_type=std_logic lab=vss}
