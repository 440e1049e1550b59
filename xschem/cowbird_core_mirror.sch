v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_core_mirror    PMOS mirror of the bandgap core} -20 -340 0 0 0.6 0.6 {}
T {Every unit is two 12/20 devices in series, 480 um2 at about 0.7 V of overdrive and 2.2 uA.
Only the master, A, B and out sit on pg, so the gate line's pole stays well above the loop crossover.} -20 -280 0 0 0.3 0.3 {}
T {Master, 3 units} 100 -200 0 0 0.45 0.45 {layer=4}
T {Legs} 560 -200 0 0 0.45 0.45 {layer=4}
T {Bias leg} 880 -200 0 0 0.45 0.45 {layer=4}
T {Power-down} 1020 -200 0 0 0.45 0.45 {layer=4}
T {MM0 to MM2: 3x the leg
current, master gm over
the gate line; a fourth
unit cost 2 uA of supply} 120 220 0 0 0.22 0.22 {layer=8}
T {6.6 uA} 210 -120 0 0 0.25 0.25 {layer=7}
T {MLA, MLB, MLO: one
unit each, 3 sigma
ratio 0.36 %} 580 250 0 0 0.22 0.22 {layer=8}
T {2.2 uA} 580 -120 0 0 0.25 0.25 {layer=7}
T {2.2 uA} 680 -120 0 0 0.25 0.25 {layer=7}
T {2.2 uA} 780 -120 0 0 0.25 0.25 {layer=7}
T {MBP 1.5/20: a quarter
of a leg, no matching
MBN 1/4: nbias diode; 16x
the area halves the current
spread but slows nbias, and
the start after a ramp at
-40 C then wakes late} 880 230 0 0 0.22 0.22 {layer=8}
T {0.5 uA} 940 -120 0 0 0.25 0.25 {layer=7}
T {MPD 1/1: pg to VDDA
MND 1/1: parks nbias} 1040 230 0 0 0.22 0.22 {layer=8}
T {pg along the master
and legs, about 200 um} -40 280 0 0 0.22 0.22 {layer=8}
C {iopin.sym} -40 -60 0 0 {name=p0 lab=vdda}
N -40 -60 1060 -60 {lab=vdda}
C {iopin.sym} -40 160 0 0 {name=p1 lab=pg}
N -40 160 320 160 {lab=pg}
C {capa.sym} 0 220 0 0 {name=CW_pg
m=1
value=20f}
N 0 160 0 190 {lab=pg}
C {lab_pin.sym} 0 250 0 0 {name=l0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 0 0 0 {name=MM0B
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 80 0 0 {name=MM0A
W=12
L=20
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
N 120 -60 120 -30 {lab=vdda}
N 120 30 120 50 {lab=mm0_mid}
C {lab_pin.sym} 120 40 0 1 {name=lm0 sig_type=std_logic lab=mm0_mid}
N 120 110 120 160 {lab=pg}
C {lab_pin.sym} 80 0 0 0 {name=lgb0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 80 0 0 {name=lga0 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 0 0 0 {name=MM1B
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 80 0 0 {name=MM1A
W=12
L=20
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
N 220 30 220 50 {lab=mm1_mid}
C {lab_pin.sym} 220 40 0 1 {name=lm1 sig_type=std_logic lab=mm1_mid}
N 220 110 220 160 {lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=lgb1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 80 0 0 {name=lga1 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 0 0 0 {name=MM2B
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 80 0 0 {name=MM2A
W=12
L=20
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
N 320 -60 320 -30 {lab=vdda}
N 320 30 320 50 {lab=mm2_mid}
C {lab_pin.sym} 320 40 0 1 {name=lm2 sig_type=std_logic lab=mm2_mid}
N 320 110 320 160 {lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=lgb2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 80 0 0 {name=lga2 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 560 0 0 0 {name=MLAB
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 560 80 0 0 {name=MLAA
W=12
L=20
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
N 580 -60 580 -30 {lab=vdda}
N 580 30 580 50 {lab=mla_mid}
C {lab_pin.sym} 580 40 0 1 {name=lm2 sig_type=std_logic lab=mla_mid}
N 580 110 580 180 {lab=a}
C {opin.sym} 580 180 0 0 {name=p2 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=lgb2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 80 0 0 {name=lga2 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 660 0 0 0 {name=MLBB
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 660 80 0 0 {name=MLBA
W=12
L=20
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
N 680 -60 680 -30 {lab=vdda}
N 680 30 680 50 {lab=mlb_mid}
C {lab_pin.sym} 680 40 0 1 {name=lm3 sig_type=std_logic lab=mlb_mid}
N 680 110 680 180 {lab=b}
C {opin.sym} 680 180 0 0 {name=p3 lab=b}
C {lab_pin.sym} 640 0 0 0 {name=lgb3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 80 0 0 {name=lga3 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 760 0 0 0 {name=MLOB
W=12
L=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 760 80 0 0 {name=MLOA
W=12
L=20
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
N 780 -60 780 -30 {lab=vdda}
N 780 30 780 50 {lab=mlo_mid}
C {lab_pin.sym} 780 40 0 1 {name=lm4 sig_type=std_logic lab=mlo_mid}
N 780 110 780 180 {lab=out}
C {opin.sym} 780 180 0 0 {name=p4 lab=out}
C {lab_pin.sym} 740 0 0 0 {name=lgb4 sig_type=std_logic lab=pg}
C {lab_pin.sym} 740 80 0 0 {name=lga4 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 0 0 0 {name=MBP
W=1.5
L=20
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 130 0 0 {name=MBN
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1040 0 0 0 {name=MPD
W=1
L=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1040 130 0 0 {name=MND
W=1
L=1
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
N 920 -60 920 -30 {lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=lgp sig_type=std_logic lab=pg}
N 920 30 920 100 {lab=nbias}
N 880 130 860 130 {lab=nbias}
N 860 130 860 80 {lab=nbias}
N 860 80 920 80 {lab=nbias}
N 920 80 1060 80 {lab=nbias}
N 1060 80 1060 100 {lab=nbias}
C {opin.sym} 990 80 0 0 {name=p5 lab=nbias}
N 920 160 920 200 {lab=vss}
N 1060 160 1060 200 {lab=vss}
N 920 200 1100 200 {lab=vss}
C {iopin.sym} 1100 200 0 1 {name=p6 lab=vss}
N 1060 -60 1060 -30 {lab=vdda}
N 1060 30 1060 50 {lab=pg}
C {lab_pin.sym} 1060 50 0 1 {name=lpd sig_type=std_logic lab=pg}
C {ipin.sym} 1000 0 0 0 {name=p7 lab=pd_b}
N 1000 0 1020 0 {lab=pd_b}
C {ipin.sym} 1000 130 0 0 {name=p8 lab=pd}
N 1000 130 1020 130 {lab=pd}
T {Amplifier bias} 1200 -200 0 0 0.45 0.45 {layer=4}
T {Release precharge} 1440 -200 0 0 0.45 0.45 {layer=4}
T {0.5 uA} 1280 -120 0 0 0.25 0.25 {layer=7}
T {MBPO 1.5/20, MBNO 1/4: copies
of MBP and MBN, so the
precharge leaves the buffer
unbiased
MNDO 1/1: parks nbias_ota,
released with the buffer} 1200 230 0 0 0.22 0.22 {layer=8}
T {MPPA, MPPB 1/1: conduct from
the buffer's release to the
wake zero
RPRE0 to RPRE2 0.35/500: about
1.3 uA at 3.0 V, 2.5x the bias
leg, so the amplifier's bias
settles in the two release
cycles before the wake zero} 1440 400 0 0 0.22 0.22 {layer=8}
T {Latch: set in power-down,
cleared when the wake zero
starts; MLP 0.42/4 weak
against MLS, MLR 1/0.5} 1680 330 0 0 0.22 0.22 {layer=8}
N 1060 -60 1900 -60 {lab=vdda}
N 1100 200 1360 200 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 0 0 0 {name=MBPO
W=1.5
L=20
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
N 1260 -60 1260 -30 {lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=lpre1 sig_type=std_logic lab=pg}
N 1260 30 1260 100 {lab=nbias_ota}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1240 130 0 0 {name=MBNO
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
N 1220 130 1200 130 {lab=nbias_ota}
N 1200 130 1200 80 {lab=nbias_ota}
N 1200 80 1260 80 {lab=nbias_ota}
N 1260 80 1360 80 {lab=nbias_ota}
N 1360 80 1360 100 {lab=nbias_ota}
C {opin.sym} 1310 80 0 0 {name=p9 lab=nbias_ota}
N 1260 160 1260 200 {lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1340 130 0 0 {name=MNDO
W=1
L=1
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
C {lab_pin.sym} 1320 130 0 0 {name=lpre2 sig_type=std_logic lab=pd_buf}
N 1360 160 1360 200 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1480 0 0 0 {name=MPPA
W=1
L=1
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
N 1500 -60 1500 -30 {lab=vdda}
C {lab_pin.sym} 1460 0 0 0 {name=lpre3 sig_type=std_logic lab=pd_buf}
N 1500 30 1500 50 {lab=pre_supply}
C {lab_pin.sym} 1500 40 0 1 {name=lpre4 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1480 80 0 0 {name=MPPB
W=1
L=1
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
C {lab_pin.sym} 1460 80 0 0 {name=lpre5 sig_type=std_logic lab=pre_b}
N 1500 110 1500 140 {lab=pre_top}
C {lab_pin.sym} 1500 125 0 1 {name=lpre6 sig_type=std_logic lab=pre_top}
C {sky130_fd_pr/res_high_po.sym} 1500 170 0 0 {name=RPRE0
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 170 0 0 {name=lpre7 sig_type=std_logic lab=vss}
N 1500 200 1500 210 {lab=pre_1}
C {lab_pin.sym} 1500 205 0 1 {name=lpre8 sig_type=std_logic lab=pre_1}
C {sky130_fd_pr/res_high_po.sym} 1500 240 0 0 {name=RPRE1
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 240 0 0 {name=lpre9 sig_type=std_logic lab=vss}
N 1500 270 1500 280 {lab=pre_2}
C {lab_pin.sym} 1500 275 0 1 {name=lpre10 sig_type=std_logic lab=pre_2}
C {sky130_fd_pr/res_high_po.sym} 1500 310 0 0 {name=RPRE2
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 310 0 0 {name=lpre11 sig_type=std_logic lab=vss}
N 1500 340 1500 360 {lab=nbias_ota}
C {lab_pin.sym} 1500 360 0 1 {name=lpre12 sig_type=std_logic lab=nbias_ota}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1660 0 0 0 {name=MLPA
W=0.42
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
N 1680 -60 1680 -30 {lab=vdda}
C {lab_pin.sym} 1640 0 0 0 {name=lpre13 sig_type=std_logic lab=pre}
N 1680 30 1680 100 {lab=pre_b}
C {lab_pin.sym} 1680 65 0 1 {name=lpre14 sig_type=std_logic lab=pre_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1660 130 0 0 {name=MLNA
W=0.42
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
C {lab_pin.sym} 1640 130 0 0 {name=lpre15 sig_type=std_logic lab=pre}
N 1680 160 1680 180 {lab=vss}
C {lab_pin.sym} 1680 180 0 1 {name=lpre16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1800 0 0 0 {name=MLPB
W=0.42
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
N 1820 -60 1820 -30 {lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=lpre17 sig_type=std_logic lab=pre_b}
N 1820 30 1820 100 {lab=pre}
C {lab_pin.sym} 1820 65 0 1 {name=lpre18 sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1800 130 0 0 {name=MLNB
W=0.42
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
C {lab_pin.sym} 1780 130 0 0 {name=lpre19 sig_type=std_logic lab=pre_b}
N 1820 160 1820 180 {lab=vss}
C {lab_pin.sym} 1820 180 0 1 {name=lpre20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1660 260 0 0 {name=MLS
W=1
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
C {lab_pin.sym} 1640 260 0 0 {name=lpre21 sig_type=std_logic lab=pd_buf}
N 1680 230 1680 220 {lab=pre_b}
C {lab_pin.sym} 1680 220 0 1 {name=lpre22 sig_type=std_logic lab=pre_b}
N 1680 290 1680 300 {lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=lpre23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1800 260 0 0 {name=MLR
W=1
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
C {lab_pin.sym} 1780 260 0 0 {name=lpre24 sig_type=std_logic lab=wake}
N 1820 230 1820 220 {lab=pre}
C {lab_pin.sym} 1820 220 0 1 {name=lpre25 sig_type=std_logic lab=pre}
N 1820 290 1820 300 {lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=lpre26 sig_type=std_logic lab=vss}
C {ipin.sym} 1040 440 0 0 {name=p10 lab=pd_buf}
N 1040 440 1060 440 {lab=pd_buf}
C {lab_pin.sym} 1060 440 0 1 {name=lpre27 sig_type=std_logic lab=pd_buf}
C {ipin.sym} 1040 480 0 0 {name=p11 lab=wake}
N 1040 480 1060 480 {lab=wake}
C {lab_pin.sym} 1060 480 0 1 {name=lpre28 sig_type=std_logic lab=wake}
C {opin.sym} 1860 65 0 0 {name=p12 lab=pre}
N 1820 65 1860 65 {lab=pre}
