v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_startup    dead-band start-up and alive flag} 0 -380 0 0 0.6 0.6 {}
T {Injects into ng until vbg rises above A, which happens only once the diodes conduct, and reports that as alive.
Through the wake zero a settling transconductor holds ng from A - B, so the offset is stored on a core near its current.} 0 -320 0 0 0.3 0.3 {}
T {Comparator of vbg against A} 0 -200 0 0 0.45 0.45 {layer=4}
T {Injector into ng} 740 -200 0 0 0.45 0.45 {layer=4}
T {Latch of the first alive} 1040 -200 0 0 0.45 0.45 {layer=4}
T {Settling transconductor} 1440 -200 0 0 0.45 0.45 {layer=4}
T {MT0 to MT7 0.42/20 in series:
trickle tail that works with no
core current, about 0.2 uA
MTPD 0.42/1: off in power-down} -320 200 0 0 0.22 0.22 {layer=8}
T {MTG 0.5/20: about 0.2 uA
more once the core runs} -320 60 0 0 0.22 0.22 {layer=8}
T {MIA 2/2 against MIV0 + MIV1 2/2:
the 2:1 vbg side injects while
vbg < A + 25 mV, so the default
with no core current is to inject} -320 700 0 0 0.22 0.22 {layer=8}
T {MLS, MLC 1/4: mirror load} 140 940 0 0 0.22 0.22 {layer=8}
T {cmp is left floating in power-down: a pull-up on it fed the off tail
backwards through the vbg pair and drew 23 uA through the load diode,
so alive itself is held low by MAPDN, which is the injecting state.} 0 1000 0 0 0.22 0.22 {layer=8}
T {MAN 1/1: common source, cmp only
swings up to the tail
MAP 0.42/20: about 1.6 uA load,
drawn only while injecting
MAPD, MAPDN 0.42/1: no load
current and alive low in
power-down} 720 560 0 0 0.22 0.22 {layer=8}
T {MJ 0.42/20: about 1.6 uA,
ng rises 0.2 V/us
MJF 0.42/1: off once the
latch holds fired} 940 120 0 0 0.22 0.22 {layer=8}
T {MJW0 to MJW3 0.42/20 in series:
quarter-strength injector, about
0.4 uA, left on after the first
alive so a core that falls into
its dead band still starts. A second
full injection overshot vbg to 1.19 V
(ff, 3.6 V, -40 C, with mismatch).} 560 320 0 0 0.22 0.22 {layer=8}
T {MJPD 0.42/1: off in power-down} 920 380 0 0 0.22 0.22 {layer=8}
T {Set needs alive, the wake zero and vbg above
MFV's native threshold, because alive reads high
while VDDA ramps. Set runs only in the wake zero,
where settle_b does not clear: set and clear
together drew 40 uA in every amplify phase.
MFP 0.42/4 is weaker than MFBP 0.42/1,
so the latch powers up clear. No static current.} 1040 480 0 0 0.22 0.22 {layer=8}
T {MVC 1/1: vbg at VSS in power-down, so the
buffer's release a cycle before the core's
cannot pull vbg below VSS. Gated by pd alone:
a hold through alive was a second operating
point with wake low (alive and vbg at VSS)} 1300 400 0 0 0.22 0.22 {layer=8}
T {MST 1.3/4: 3.2 uA tail at every corner,
5 um2 of gate on pg (720 um2 stepped
pg by 24 mV at the end of the wake)
MSE 2/1: off one cycle after MSS} 1960 -40 0 0 0.22 0.22 {layer=8}
T {MSA 50/4 nf=5 against MSB 40/4 nf=4:
5:4 balances at A - B of about 8 mV,
so VREF approaches its band from below;
long, because each mV of offset moves
VREF by about 1 %
MSM, MSO 8/4: mirror near ng's level} 1440 400 0 0 0.22 0.22 {layer=8}
T {MSS 1/0.5: output switch, open
outside the wake zero
MSC 0.42/0.5: output clamp, a
cycle after MSS opens} 1780 360 0 0 0.22 0.22 {layer=8}
T {The tail clamp MTC closes with the wake gap, when S1 and S4 are
already open, so the pair's gate charge reaches neither C_os nor ng.
Clamped at the first amplify edge, it kicked ng by 150 mV.
MWP, MWN 0.42/0.5: local inverter of wake} 1960 120 0 0 0.22 0.22 {layer=8}
C {iopin.sym} 0 -60 0 0 {name=p0 lab=vdda}
N 0 -60 1900 -60 {lab=vdda}
C {iopin.sym} 0 1100 0 0 {name=p1 lab=vss}
C {lab_pin.sym} 0 1100 0 1 {name=lvss sig_type=std_logic lab=vss}
C {ipin.sym} 0 1140 0 0 {name=p2 lab=vbg}
C {lab_pin.sym} 0 1140 0 1 {name=lvbg sig_type=std_logic lab=vbg}
C {ipin.sym} 0 1180 0 0 {name=p3 lab=a}
C {lab_pin.sym} 0 1180 0 1 {name=la sig_type=std_logic lab=a}
C {ipin.sym} 0 1220 0 0 {name=p4 lab=b}
C {lab_pin.sym} 0 1220 0 1 {name=lb sig_type=std_logic lab=b}
C {ipin.sym} 0 1260 0 0 {name=p5 lab=pg}
C {lab_pin.sym} 0 1260 0 1 {name=lpg sig_type=std_logic lab=pg}
C {ipin.sym} 0 1300 0 0 {name=p6 lab=pd}
C {lab_pin.sym} 0 1300 0 1 {name=lpd sig_type=std_logic lab=pd}
C {ipin.sym} 0 1340 0 0 {name=p7 lab=wake}
C {lab_pin.sym} 0 1340 0 1 {name=lwake sig_type=std_logic lab=wake}
C {ipin.sym} 0 1380 0 0 {name=p8 lab=settle_b}
C {lab_pin.sym} 0 1380 0 1 {name=lsettle sig_type=std_logic lab=settle_b}
C {ipin.sym} 0 1420 0 0 {name=p10 lab=pre}
C {lab_pin.sym} 0 1420 0 1 {name=lpre sig_type=std_logic lab=pre}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 0 0 0 {name=MT0
W=0.42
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
N 60 0 80 0 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 80 0 0 {name=MT1
W=0.42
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
N 60 80 80 80 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 160 0 0 {name=MT2
W=0.42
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
N 60 160 80 160 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 240 0 0 {name=MT3
W=0.42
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
N 60 240 80 240 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 320 0 0 {name=MT4
W=0.42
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
N 60 320 80 320 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 400 0 0 {name=MT5
W=0.42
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
N 60 400 80 400 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 480 0 0 {name=MT6
W=0.42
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
N 60 480 80 480 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 560 0 0 {name=MT7
W=0.42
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
N 60 560 80 560 {lab=vss}
N 60 0 60 560 {lab=vss}
C {lab_pin.sym} 60 560 0 0 {name=l1 sig_type=std_logic lab=vss}
N 120 -60 120 -30 {lab=vdda}
N 120 30 120 50 {lab=trickle_1}
C {lab_pin.sym} 120 40 0 1 {name=l2 sig_type=std_logic lab=trickle_1}
N 120 110 120 130 {lab=trickle_2}
C {lab_pin.sym} 120 120 0 1 {name=l3 sig_type=std_logic lab=trickle_2}
N 120 190 120 210 {lab=trickle_3}
C {lab_pin.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=trickle_3}
N 120 270 120 290 {lab=trickle_4}
C {lab_pin.sym} 120 280 0 1 {name=l5 sig_type=std_logic lab=trickle_4}
N 120 350 120 370 {lab=trickle_5}
C {lab_pin.sym} 120 360 0 1 {name=l6 sig_type=std_logic lab=trickle_5}
N 120 430 120 450 {lab=trickle_6}
C {lab_pin.sym} 120 440 0 1 {name=l7 sig_type=std_logic lab=trickle_6}
N 120 510 120 530 {lab=trickle_7}
C {lab_pin.sym} 120 520 0 1 {name=l8 sig_type=std_logic lab=trickle_7}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 640 0 0 {name=MTPD
W=0.42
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
N 120 590 120 610 {lab=trickle_pd}
C {lab_pin.sym} 120 600 0 1 {name=l9 sig_type=std_logic lab=trickle_pd}
C {lab_pin.sym} 80 640 0 0 {name=l10 sig_type=std_logic lab=pd}
N 120 670 120 700 {lab=tail}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 220 0 0 0 {name=MTG
W=0.5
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
N 240 -60 240 -30 {lab=vdda}
C {lab_pin.sym} 200 0 0 0 {name=l11 sig_type=std_logic lab=pg}
N 240 30 240 700 {lab=tail}
N 120 700 420 700 {lab=tail}
C {lab_pin.sym} 300 700 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 760 0 0 {name=MIA
W=2
L=2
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
C {lab_pin.sym} 180 760 0 0 {name=l13 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 340 760 0 1 {name=MIV0
W=2
L=2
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
C {lab_pin.sym} 360 760 0 1 {name=l14 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 440 760 0 1 {name=MIV1
W=2
L=2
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
C {lab_pin.sym} 460 760 0 1 {name=l15 sig_type=std_logic lab=vbg}
N 220 700 220 730 {lab=tail}
N 320 700 320 730 {lab=tail}
N 420 700 420 730 {lab=tail}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 880 0 0 {name=MLS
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 340 880 0 1 {name=MLC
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
N 220 790 220 850 {lab=sense}
N 320 790 320 850 {lab=cmp}
N 420 790 420 820 {lab=cmp}
N 320 820 420 820 {lab=cmp}
N 180 880 160 880 {lab=sense}
N 160 880 160 820 {lab=sense}
N 160 820 220 820 {lab=sense}
C {lab_pin.sym} 220 820 0 1 {name=l16 sig_type=std_logic lab=sense}
C {lab_pin.sym} 360 880 0 1 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 910 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 910 0 0 {name=l19 sig_type=std_logic lab=vss}
N 420 820 540 820 {lab=cmp}
C {lab_pin.sym} 480 820 0 1 {name=l20 sig_type=std_logic lab=cmp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 560 600 0 0 {name=MAP
W=0.42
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
C {lab_pin.sym} 580 570 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 560 680 0 0 {name=MAPD
W=0.42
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
C {lab_pin.sym} 540 680 0 0 {name=l23 sig_type=std_logic lab=pd}
N 580 630 580 650 {lab=alive_load}
C {lab_pin.sym} 580 640 0 1 {name=l24 sig_type=std_logic lab=alive_load}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 560 820 0 0 {name=MAN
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 660 820 0 1 {name=MAPDN
W=0.42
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
C {lab_pin.sym} 680 820 0 1 {name=l25 sig_type=std_logic lab=pd}
N 580 710 580 790 {lab=alive}
N 580 760 700 760 {lab=alive}
N 640 760 640 790 {lab=alive}
C {opin.sym} 700 760 0 0 {name=p9 lab=alive}
C {lab_pin.sym} 580 850 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 850 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 0 0 0 {name=MJW0
W=0.42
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
N 740 0 760 0 {lab=alive}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 80 0 0 {name=MJW1
W=0.42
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
N 740 80 760 80 {lab=alive}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 160 0 0 {name=MJW2
W=0.42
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
N 740 160 760 160 {lab=alive}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 240 0 0 {name=MJW3
W=0.42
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
N 740 240 760 240 {lab=alive}
N 740 0 740 240 {lab=alive}
C {lab_pin.sym} 740 120 0 0 {name=l28 sig_type=std_logic lab=alive}
N 800 -60 800 -30 {lab=vdda}
N 800 30 800 50 {lab=weak_1}
C {lab_pin.sym} 800 40 0 1 {name=l29 sig_type=std_logic lab=weak_1}
N 800 110 800 130 {lab=weak_2}
C {lab_pin.sym} 800 120 0 1 {name=l30 sig_type=std_logic lab=weak_2}
N 800 190 800 210 {lab=weak_3}
C {lab_pin.sym} 800 200 0 1 {name=l31 sig_type=std_logic lab=weak_3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 0 0 0 {name=MJ
W=0.42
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
C {lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=alive}
N 920 -60 920 -30 {lab=vdda}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 80 0 0 {name=MJF
W=0.42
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
C {lab_pin.sym} 880 80 0 0 {name=l33 sig_type=std_logic lab=fired}
N 920 30 920 50 {lab=inject_full}
C {lab_pin.sym} 920 40 0 1 {name=l34 sig_type=std_logic lab=inject_full}
N 800 270 800 300 {lab=inject}
N 800 300 920 300 {lab=inject}
N 920 110 920 300 {lab=inject}
C {lab_pin.sym} 860 300 0 1 {name=l35 sig_type=std_logic lab=inject}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 880 360 0 0 {name=MJPD
W=0.42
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
C {lab_pin.sym} 860 360 0 0 {name=l36 sig_type=std_logic lab=pd}
N 900 300 900 330 {lab=inject}
N 900 390 900 420 {lab=ng}
C {iopin.sym} 900 420 0 0 {name=p10 lab=ng}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 0 0 0 {name=MFBP
W=0.42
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 100 0 0 {name=MFBN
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
N 1120 -60 1120 -30 {lab=vdda}
N 1120 30 1120 70 {lab=fired_b}
C {lab_pin.sym} 1120 130 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1080 0 1060 0 {lab=fired}
N 1060 0 1060 100 {lab=fired}
N 1060 100 1080 100 {lab=fired}
C {lab_pin.sym} 1060 50 0 0 {name=l38 sig_type=std_logic lab=fired}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1260 0 0 0 {name=MFP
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1260 100 0 0 {name=MFN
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
N 1280 -60 1280 -30 {lab=vdda}
N 1280 30 1280 70 {lab=fired}
C {lab_pin.sym} 1280 50 0 1 {name=l39 sig_type=std_logic lab=fired}
C {lab_pin.sym} 1280 130 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1240 0 1220 0 {lab=fired_b}
N 1220 0 1220 100 {lab=fired_b}
N 1220 100 1240 100 {lab=fired_b}
N 1120 50 1220 50 {lab=fired_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 240 0 0 {name=MFS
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
C {lab_pin.sym} 1120 210 0 1 {name=l41 sig_type=std_logic lab=fired_b}
C {lab_pin.sym} 1080 240 0 0 {name=l42 sig_type=std_logic lab=alive}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 320 0 0 {name=MFW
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
C {lab_pin.sym} 1080 320 0 0 {name=l43 sig_type=std_logic lab=wake}
N 1120 270 1120 290 {lab=fired_wake}
C {lab_pin.sym} 1120 280 0 1 {name=l44 sig_type=std_logic lab=fired_wake}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1100 400 0 0 {name=MFV
W=2
L=1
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
C {lab_pin.sym} 1080 400 0 0 {name=l45 sig_type=std_logic lab=vbg}
N 1120 350 1120 370 {lab=fired_set}
C {lab_pin.sym} 1120 360 0 1 {name=l46 sig_type=std_logic lab=fired_set}
C {lab_pin.sym} 1120 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1260 240 0 0 {name=MFR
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
C {lab_pin.sym} 1280 210 0 1 {name=l48 sig_type=std_logic lab=fired}
C {lab_pin.sym} 1240 240 0 0 {name=l49 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1280 270 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1260 340 0 0 {name=MVC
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
C {lab_pin.sym} 1280 310 0 1 {name=l51 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1240 340 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 370 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1500 0 0 0 {name=MSE
W=2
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
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=settle_b}
N 1520 -60 1520 -30 {lab=vdda}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1500 80 0 0 {name=MST
W=1.3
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
C {lab_pin.sym} 1480 80 0 0 {name=l55 sig_type=std_logic lab=pg}
N 1520 30 1520 50 {lab=settle_top}
C {lab_pin.sym} 1520 40 0 1 {name=l56 sig_type=std_logic lab=settle_top}
N 1520 110 1520 140 {lab=settle_tail}
N 1500 140 1700 140 {lab=settle_tail}
C {lab_pin.sym} 1560 140 0 1 {name=l57 sig_type=std_logic lab=settle_tail}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1480 200 0 0 {name=MSA
W=50
L=4
body=settle_tail
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1460 200 0 0 {name=l58 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1640 200 0 1 {name=MSB
W=40
L=4
body=settle_tail
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1660 200 0 1 {name=l59 sig_type=std_logic lab=b}
N 1500 140 1500 170 {lab=settle_tail}
N 1620 140 1620 170 {lab=settle_tail}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1480 300 0 0 {name=MSM
W=8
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1640 300 0 1 {name=MSO
W=8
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
N 1500 230 1500 270 {lab=settle_mirror}
N 1620 230 1620 270 {lab=settle_out}
N 1460 300 1440 300 {lab=settle_mirror}
N 1440 300 1440 250 {lab=settle_mirror}
N 1440 250 1500 250 {lab=settle_mirror}
N 1440 300 1440 360 {lab=settle_mirror}
N 1440 360 1680 360 {lab=settle_mirror}
N 1680 360 1680 300 {lab=settle_mirror}
N 1680 300 1660 300 {lab=settle_mirror}
C {lab_pin.sym} 1500 330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 330 0 0 {name=l61 sig_type=std_logic lab=vss}
N 1620 250 1900 250 {lab=settle_out}
C {lab_pin.sym} 1700 250 0 1 {name=l62 sig_type=std_logic lab=settle_out}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1780 300 0 0 {name=MSS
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
N 1800 250 1800 270 {lab=settle_out}
C {lab_pin.sym} 1760 300 0 0 {name=l63 sig_type=std_logic lab=wake}
C {lab_pin.sym} 1800 330 0 1 {name=l64 sig_type=std_logic lab=ng}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1880 300 0 0 {name=MSC
W=0.42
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
N 1900 250 1900 270 {lab=settle_out}
C {lab_pin.sym} 1860 300 0 0 {name=l65 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1900 330 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1740 120 0 0 {name=MTC
W=0.42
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
N 1700 140 1700 60 {lab=settle_tail}
N 1700 60 1760 60 {lab=settle_tail}
N 1760 60 1760 90 {lab=settle_tail}
C {lab_pin.sym} 1720 120 0 0 {name=l67 sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 1760 150 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1880 0 0 0 {name=MWP
W=0.42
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1880 100 0 0 {name=MWN
W=0.42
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
N 1900 -60 1900 -30 {lab=vdda}
N 1900 30 1900 70 {lab=tail_off}
C {lab_pin.sym} 1900 50 0 1 {name=l69 sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 1900 130 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1860 0 1840 0 {lab=wake}
N 1840 0 1840 100 {lab=wake}
N 1840 100 1860 100 {lab=wake}
C {lab_pin.sym} 1840 50 0 0 {name=l71 sig_type=std_logic lab=wake}
T {Estimated wire loads, 0.1 fF per um of expected route} 400 1080 0 0 0.3 0.3 {layer=4}
C {capa.sym} 440 1180 0 0 {name=CW_tail
m=1
value=3f}
C {lab_pin.sym} 440 1150 0 1 {name=lw_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1210 0 1 {name=lv_tail sig_type=std_logic lab=vss}
C {capa.sym} 580 1180 0 0 {name=CW_cmp
m=1
value=2f}
C {lab_pin.sym} 580 1150 0 1 {name=lw_cmp sig_type=std_logic lab=cmp}
C {lab_pin.sym} 580 1210 0 1 {name=lv_cmp sig_type=std_logic lab=vss}
C {capa.sym} 720 1180 0 0 {name=CW_alive
m=1
value=3f}
C {lab_pin.sym} 720 1150 0 1 {name=lw_alive sig_type=std_logic lab=alive}
C {lab_pin.sym} 720 1210 0 1 {name=lv_alive sig_type=std_logic lab=vss}
C {capa.sym} 860 1180 0 0 {name=CW_inject
m=1
value=2f}
C {lab_pin.sym} 860 1150 0 1 {name=lw_inject sig_type=std_logic lab=inject}
C {lab_pin.sym} 860 1210 0 1 {name=lv_inject sig_type=std_logic lab=vss}
C {capa.sym} 1000 1180 0 0 {name=CW_fired
m=1
value=2f}
C {lab_pin.sym} 1000 1150 0 1 {name=lw_fired sig_type=std_logic lab=fired}
C {lab_pin.sym} 1000 1210 0 1 {name=lv_fired sig_type=std_logic lab=vss}
C {capa.sym} 1140 1180 0 0 {name=CW_settle_tail
m=1
value=3f}
C {lab_pin.sym} 1140 1150 0 1 {name=lw_settle_tail sig_type=std_logic lab=settle_tail}
C {lab_pin.sym} 1140 1210 0 1 {name=lv_settle_tail sig_type=std_logic lab=vss}
C {capa.sym} 1280 1180 0 0 {name=CW_settle_mirror
m=1
value=2f}
C {lab_pin.sym} 1280 1150 0 1 {name=lw_settle_mirror sig_type=std_logic lab=settle_mirror}
C {lab_pin.sym} 1280 1210 0 1 {name=lv_settle_mirror sig_type=std_logic lab=vss}
C {capa.sym} 1420 1180 0 0 {name=CW_settle_out
m=1
value=2f}
C {lab_pin.sym} 1420 1150 0 1 {name=lw_settle_out sig_type=std_logic lab=settle_out}
C {lab_pin.sym} 1420 1210 0 1 {name=lv_settle_out sig_type=std_logic lab=vss}
C {capa.sym} 1560 1180 0 0 {name=CW_tail_off
m=1
value=2f}
C {lab_pin.sym} 1560 1150 0 1 {name=lw_tail_off sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 1560 1210 0 1 {name=lv_tail_off sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 50 0 1 {name=l200 sig_type=std_logic lab=fired_b}
C {lab_pin.sym} 1470 250 0 1 {name=l201 sig_type=std_logic lab=settle_mirror}
T {Gate line clamp} 2400 -200 0 0 0.45 0.45 {layer=4}
T {MCD1, MCD2 10/2: two diodes below VDDA,
MCS0, MCS1 0.42/20: their sink, only in the wake zero
MPC 4/1, body on its source: follower that pulls pg
down to about one threshold below VDDA at the start of
the wake zero, so MN does not have to slew the 5 pF gate
line while ng climbs. Once the core runs pg sits below
the clamp and MPC is off.
MCW 1/0.5: off outside the wake zero} 2400 420 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2440 0 0 0 {name=MCD1
W=10
L=2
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
C {lab_pin.sym} 2420 0 0 0 {name=lmcd10 sig_type=std_logic lab=clamp_1}
C {lab_pin.sym} 2460 -30 0 1 {name=lmcd11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2460 30 0 1 {name=lmcd12 sig_type=std_logic lab=clamp_1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2440 100 0 0 {name=MCD2
W=10
L=2
body=clamp_1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 100 0 0 {name=lmcd20 sig_type=std_logic lab=pg_clamp}
C {lab_pin.sym} 2460 70 0 1 {name=lmcd21 sig_type=std_logic lab=clamp_1}
C {lab_pin.sym} 2460 130 0 1 {name=lmcd22 sig_type=std_logic lab=pg_clamp}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2440 200 0 0 {name=MCS0
W=0.42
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
C {lab_pin.sym} 2420 200 0 0 {name=lmcs00 sig_type=std_logic lab=wake}
C {lab_pin.sym} 2460 170 0 1 {name=lmcs01 sig_type=std_logic lab=pg_clamp}
C {lab_pin.sym} 2460 230 0 1 {name=lmcs02 sig_type=std_logic lab=clamp_2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2440 300 0 0 {name=MCS1
W=0.42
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
C {lab_pin.sym} 2420 300 0 0 {name=lmcs10 sig_type=std_logic lab=wake}
C {lab_pin.sym} 2460 270 0 1 {name=lmcs11 sig_type=std_logic lab=clamp_2}
C {lab_pin.sym} 2460 330 0 1 {name=lmcs12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 0 0 0 {name=MPC
W=4
L=1
body=pg
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2580 0 0 0 {name=lmpc0 sig_type=std_logic lab=pg_clamp}
C {lab_pin.sym} 2620 -30 0 1 {name=lmpc1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 30 0 1 {name=lmpc2 sig_type=std_logic lab=clamp_drain}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2600 100 0 0 {name=MCW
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
C {lab_pin.sym} 2580 100 0 0 {name=lmcw0 sig_type=std_logic lab=wake}
C {lab_pin.sym} 2620 70 0 1 {name=lmcw1 sig_type=std_logic lab=clamp_drain}
C {lab_pin.sym} 2620 130 0 1 {name=lmcw2 sig_type=std_logic lab=vss}
C {capa.sym} 1840 1180 0 0 {name=CW_pg_clamp
m=1
value=3f}
C {lab_pin.sym} 1840 1150 0 1 {name=lw_pg_clamp sig_type=std_logic lab=pg_clamp}
C {lab_pin.sym} 1840 1210 0 1 {name=lv_pg_clamp sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 760 820 0 1 {name=MAPR
W=0.42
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
C {lab_pin.sym} 780 820 0 1 {name=l_mapr_g sig_type=std_logic lab=pre}
N 700 760 740 760 {lab=alive}
N 740 760 740 790 {lab=alive}
C {lab_pin.sym} 740 850 0 0 {name=l_mapr_s sig_type=std_logic lab=vss}
T {MAPR 0.42/1: alive held low
from the buffer's release to
the wake zero, while the
amplifier's precharge can
leave A below vbg} 800 880 0 0 0.22 0.22 {layer=8}
