v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_hold    master sink and hold capacitor} -120 -320 0 0 0.6 0.6 {}
T {The error amplifier drives ng through S4. MN's source degeneration puts ng within
0.15 V of VBE at every corner, where the amplifier output rests while it zeroes.} -120 -260 0 0 0.3 0.3 {}
T {Master sink} 120 -170 0 0 0.45 0.45 {layer=4}
T {Hold capacitor} 400 -170 0 0 0.45 0.45 {layer=4}
T {MN nfet_05v0_nvt 10/4: native,
about 0.3 V of Vgs at 6.6 uA} 240 -40 0 0 0.22 0.22 {layer=8}
T {6.6 uA} 240 40 0 0 0.25 0.25 {layer=7}
T {RS0 to RS3 1.41/50 in series:
Rs about 48 kOhm puts ng
near VBE and sets the ng to
current gain of the loop;
4/3 of the value for a
4-unit master keeps both} 240 140 0 0 0.22 0.22 {layer=8}
T {CH0 to CH3 32 x 32: C_hold
about 8 pF, with gm_ota and
MN's gm sets the loop crossover} 380 -60 0 0 0.22 0.22 {layer=8}
T {MPD 0.42/1: discharges ng
in power-down, least leakage} 560 100 0 0 0.22 0.22 {layer=8}
T {ng runs across the four plates,
about 130 um at 0.1 fF/um} 700 100 0 0 0.22 0.22 {layer=8}
C {iopin.sym} -80 -100 0 0 {name=p0 lab=ng}
C {iopin.sym} 220 -60 0 0 {name=p1 lab=pg}
C {ipin.sym} 640 0 0 0 {name=p2 lab=pd}
C {iopin.sym} 820 60 0 1 {name=p3 lab=vss}
N -80 -100 160 -100 {lab=ng}
N 160 -100 780 -100 {lab=ng}
N 160 -100 160 0 {lab=ng}
N 160 0 180 0 {lab=ng}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 200 0 0 0 {name=MN
W=10
L=4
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
N 220 -60 220 -30 {lab=pg}
N 220 30 220 70 {lab=src}
C {lab_pin.sym} 220 50 0 1 {name=l0 sig_type=std_logic lab=src}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=RS0
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 100 0 0 {name=l1 sig_type=std_logic lab=vss}
N 220 130 220 170 {lab=rs_1}
C {lab_pin.sym} 220 150 0 1 {name=l5 sig_type=std_logic lab=rs_1}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=RS1
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 200 0 0 {name=l2 sig_type=std_logic lab=vss}
N 220 230 220 270 {lab=rs_2}
C {lab_pin.sym} 220 250 0 1 {name=l6 sig_type=std_logic lab=rs_2}
C {sky130_fd_pr/res_high_po.sym} 220 300 0 0 {name=RS2
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 300 0 0 {name=l3 sig_type=std_logic lab=vss}
N 220 330 220 370 {lab=rs_3}
C {lab_pin.sym} 220 350 0 1 {name=l7 sig_type=std_logic lab=rs_3}
C {sky130_fd_pr/res_high_po.sym} 220 400 0 0 {name=RS3
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 400 0 0 {name=l8 sig_type=std_logic lab=vss}
N 220 430 220 470 {lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -30 0 0 {name=CH0 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -30 0 0 {name=CH1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -30 0 0 {name=CH2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -30 0 0 {name=CH3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 400 -100 400 -60 {lab=ng}
N 460 -100 460 -60 {lab=ng}
N 520 -100 520 -60 {lab=ng}
N 580 -100 580 -60 {lab=ng}
N 400 0 400 60 {lab=vss}
N 460 0 460 60 {lab=vss}
N 520 0 520 60 {lab=vss}
N 580 0 580 60 {lab=vss}
N 400 60 820 60 {lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 0 0 0 {name=MPD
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
N 640 0 680 0 {lab=pd}
N 720 -100 720 -30 {lab=ng}
N 720 30 720 60 {lab=vss}
C {capa.sym} 780 -30 0 0 {name=CW_ng
m=1
value=13f}
N 780 -100 780 -60 {lab=ng}
N 780 0 780 60 {lab=vss}
