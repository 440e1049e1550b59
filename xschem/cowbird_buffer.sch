v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_buffer    PMOS-input two-stage Miller follower} 0 -340 0 0 0.6 0.6 {}
T {Unity-gain follower of the tap vbg into the 2 pF VREF load, outside the auto-zero loop,
so the input pair is sized for offset. Currents at the nominal 0.5 uA nbias unit.} 0 -280 0 0 0.3 0.3 {}
T {PMOS bias} 40 -200 0 0 0.45 0.45 {layer=4}
T {First stage} 340 -200 0 0 0.45 0.45 {layer=4}
T {Compensation} 600 -200 0 0 0.45 0.45 {layer=4}
T {Second stage} 760 -200 0 0 0.45 0.45 {layer=4}
T {Power-down} 1140 -200 0 0 0.45 0.45 {layer=4}
T {MNB 1/4: one nbias unit;
at 4/16 the start after a
ramp at -40 C woke late
MPB 2/4: PMOS unit,
0.2 V overdrive} -40 600 0 0 0.22 0.22 {layer=8}
T {0.5 uA} 130 80 0 0 0.25 0.25 {layer=7}
T {CB 22 x 22: about 1 pF
on VDDA, about 5 dB of
rejection at 1 MHz. The
0.5 uA leg must discharge
it on wake-up (about 3 us
at ss, -40 C), so no larger.} -40 480 0 0 0.22 0.22 {layer=8}
T {MPT 4 x 2/4: leaves
0.7 V at 3.0 V, ss, -40 C} 460 -170 0 0 0.22 0.22 {layer=8}
T {2 uA} 450 30 0 0 0.25 0.25 {layer=7}
T {MP1, MP2 60/8 nf=4: 480 um2,
0.78 mV pair sigma; n-well on tail} 300 -130 0 0 0.2 0.2 {layer=8}
T {MN3A/B, MN4A/B 4/20 in pairs: a 4/40
load at low gm/I, two in series because
the models stop at L = 20} 240 480 0 0 0.2 0.2 {layer=8}
T {MNS3, MNS4 4/0.5: open the
reverse path through the pair
in power-down, one on each side} 240 540 0 0 0.2 0.2 {layer=8}
T {RZ 1.41/380: about 88 kOhm,
4 x 1/gm of the second stage,
a left-half-plane zero against
the tap's 300 kOhm pole
CC 50 x 50: about 5 pF,
UGF 0.4 to 0.9 MHz} 600 400 0 0 0.2 0.2 {layer=8}
T {MN6a to MN6d 4/20: 8x the load's
W/L at half its length keeps the
first stage balanced at 8 uA} 760 380 0 0 0.2 0.2 {layer=8}
T {8 uA} 960 200 0 0 0.25 0.25 {layer=7}
T {MP7 15 x 2/4: 15 units,
its drain sits lower than
the diode's} 1140 60 0 0 0.2 0.2 {layer=8}
T {MND1 2/0.5: 2 pF to VSS
in under 100 ns
MPU 1/0.5: first to VDDA,
so MN6 also holds VREF low
and lets go only as the
first stage does (a gate
held at VSS overshot
VREF by 0.25 V)
MPD 1/0.5: PMOS gates off} 1240 260 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 0 -60 0 0 {name=p0 lab=vdda}
N 0 -60 1120 -60 {lab=vdda}
C {iopin.sym} 0 460 0 0 {name=p1 lab=vss}
N 0 460 1180 460 {lab=vss}
C {ipin.sym} 0 140 0 0 {name=p2 lab=nbias}
N 0 140 80 140 {lab=nbias}
C {ipin.sym} 580 120 0 1 {name=p3 lab=inp}
N 520 120 580 120 {lab=inp}
C {opin.sym} 1240 240 0 0 {name=p4 lab=out}
C {ipin.sym} 1100 320 0 0 {name=p5 lab=pd}
N 1100 320 1140 320 {lab=pd}
C {ipin.sym} 160 -120 0 0 {name=p6 lab=pd_b}
C {lab_pin.sym} 160 -120 0 1 {name=l0 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 0 0 0 {name=MPB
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 140 0 0 {name=MNB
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
N 120 -60 120 -30 {lab=vdda}
N 120 30 120 110 {lab=pbias}
N 80 0 60 0 {lab=pbias}
N 60 0 60 60 {lab=pbias}
N 60 60 260 60 {lab=pbias}
C {lab_pin.sym} 120 60 0 1 {name=l1 sig_type=std_logic lab=pbias}
N 120 170 120 460 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 90 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 0 0 0 {name=MPD
W=1
L=0.5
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
N 220 -60 220 -30 {lab=vdda}
N 220 30 220 60 {lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 420 0 0 0 {name=MPT
W=8
L=4
body=vdda
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 440 -60 440 -30 {lab=vdda}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=pbias}
N 440 30 440 60 {lab=tail}
N 380 60 480 60 {lab=tail}
N 380 60 380 90 {lab=tail}
N 480 60 480 90 {lab=tail}
C {lab_pin.sym} 340 120 0 0 {name=l5 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 360 120 0 0 {name=MP1
W=60
L=8
body=tail
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 120 0 1 {name=MP2
W=60
L=8
body=tail
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 360 220 0 0 {name=MN3A
W=4
L=20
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 360 310 0 0 {name=MN3B
W=4
L=20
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 360 400 0 0 {name=MNS3
W=4
L=0.5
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 220 0 1 {name=MN4A
W=4
L=20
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 310 0 1 {name=MN4B
W=4
L=20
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 400 0 1 {name=MNS4
W=4
L=0.5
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
N 380 150 380 190 {lab=mirror}
N 380 250 380 280 {lab=mirror_low}
C {lab_pin.sym} 380 265 0 1 {name=l6 sig_type=std_logic lab=mirror_low}
N 380 340 380 370 {lab=mirror_sw}
C {lab_pin.sym} 380 355 0 1 {name=l7 sig_type=std_logic lab=mirror_sw}
N 380 430 380 460 {lab=vss}
N 340 220 320 220 {lab=mirror}
N 320 220 320 310 {lab=mirror}
N 320 310 340 310 {lab=mirror}
N 320 220 320 170 {lab=mirror}
N 320 170 380 170 {lab=mirror}
C {lab_pin.sym} 340 400 0 0 {name=l8 sig_type=std_logic lab=pd_b}
N 480 150 480 190 {lab=first}
N 480 250 480 280 {lab=first_low}
C {lab_pin.sym} 480 265 0 0 {name=l9 sig_type=std_logic lab=first_low}
N 480 340 480 370 {lab=first_sw}
C {lab_pin.sym} 480 355 0 0 {name=l10 sig_type=std_logic lab=first_sw}
N 480 430 480 460 {lab=vss}
N 520 220 540 220 {lab=mirror}
N 540 220 540 310 {lab=mirror}
N 540 310 520 310 {lab=mirror}
C {lab_pin.sym} 540 265 0 1 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 400 0 1 {name=l12 sig_type=std_logic lab=pd_b}
N 480 170 640 170 {lab=first}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 0 0 0 {name=MPU
W=1
L=0.5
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
N 620 -60 620 -30 {lab=vdda}
N 620 30 620 170 {lab=first}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=pd_b}
N 640 170 640 200 {lab=first}
C {sky130_fd_pr/res_high_po.sym} 640 230 0 0 {name=RZ
W=1.41
L=380
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=vss}
N 640 260 640 300 {lab=zero}
C {lab_pin.sym} 640 280 0 1 {name=l15 sig_type=std_logic lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 330 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 640 360 640 380 {lab=out}
N 640 380 700 380 {lab=out}
N 700 380 700 240 {lab=out}
N 700 240 1240 240 {lab=out}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 760 300 0 0 {name=MN6a
W=4
L=20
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
N 780 240 780 270 {lab=out}
N 780 330 780 460 {lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=lg6a sig_type=std_logic lab=first}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 840 300 0 0 {name=MN6b
W=4
L=20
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
N 860 240 860 270 {lab=out}
N 860 330 860 460 {lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=lg6b sig_type=std_logic lab=first}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 920 300 0 0 {name=MN6c
W=4
L=20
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
N 940 240 940 270 {lab=out}
N 940 330 940 460 {lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=lg6c sig_type=std_logic lab=first}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 300 0 0 {name=MN6d
W=4
L=20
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
N 1020 240 1020 270 {lab=out}
N 1020 330 1020 460 {lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=lg6d sig_type=std_logic lab=first}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 150 0 0 {name=MP7
W=30
L=4
body=vdda
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1120 -60 1120 120 {lab=vdda}
N 1120 180 1120 240 {lab=out}
C {lab_pin.sym} 1080 150 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1160 320 0 0 {name=MND1
W=2
L=0.5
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
N 1180 240 1180 290 {lab=out}
N 1180 350 1180 460 {lab=vss}
T {Estimated wire loads, 0.1 fF per um: first along MN6, MPU and RZ (100 um), pbias along
the tail, diode, MP7 and CB (100 um), tail across the pair (60 um)} 0 640 0 0 0.22 0.22 {layer=8}
C {capa.sym} 40 720 0 0 {name=CW_first
m=1
value=10f}
C {lab_pin.sym} 40 690 0 1 {name=lw_first sig_type=std_logic lab=first}
C {lab_pin.sym} 40 750 0 1 {name=lv_first sig_type=std_logic lab=vss}
C {capa.sym} 160 720 0 0 {name=CW_pbias
m=1
value=10f}
C {lab_pin.sym} 160 690 0 1 {name=lw_pbias sig_type=std_logic lab=pbias}
C {lab_pin.sym} 160 750 0 1 {name=lv_pbias sig_type=std_logic lab=vss}
C {capa.sym} 280 720 0 0 {name=CW_tail
m=1
value=6f}
C {lab_pin.sym} 280 690 0 1 {name=lw_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 750 0 1 {name=lv_tail sig_type=std_logic lab=vss}
C {capa.sym} 400 720 0 0 {name=CW_mirror
m=1
value=3f}
C {lab_pin.sym} 400 690 0 1 {name=lw_mirror sig_type=std_logic lab=mirror}
C {lab_pin.sym} 400 750 0 1 {name=lv_mirror sig_type=std_logic lab=vss}
C {capa.sym} 520 720 0 0 {name=CW_zero
m=1
value=2f}
C {lab_pin.sym} 520 690 0 1 {name=lw_zero sig_type=std_logic lab=zero}
C {lab_pin.sym} 520 750 0 1 {name=lv_zero sig_type=std_logic lab=vss}
C {capa.sym} 640 720 0 0 {name=CW_out
m=1
value=5f}
C {lab_pin.sym} 640 690 0 1 {name=lw_out sig_type=std_logic lab=out}
C {lab_pin.sym} 640 750 0 1 {name=lv_out sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 45 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 170 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 560 170 0 1 {name=l19 sig_type=std_logic lab=first}
