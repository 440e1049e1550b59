v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_level_shifter    VDDL to VDDA cross-coupled level shifter} -200 -320 0 0 0.6 0.6 {}
T {set forces out high and clear forces out low, both at VDDA level from the supply guard; tie the unused one to vss.
They act on the VDDA side, so they hold the output while VDDL is absent and the input pull-downs are off.} -200 -250 0 0 0.3 0.3 {}
T {Input complement (VDDL)} -200 -140 0 0 0.45 0.45 {layer=4}
T {Latch (VDDA)} 340 -140 0 0 0.45 0.45 {layer=4}
T {Skewed outputs (VDDA)} 940 -140 0 0 0.45 0.45 {layer=4}
T {Estimated wire loads} 340 420 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -200 400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 440 0 0 {name=p1 lab=vddl}
C {iopin.sym} -200 480 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_IN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum inverter,
drives MN_RESET} 40 -70 0 0 0.22 0.22 {layer=8}
N 20 -30 20 -70 {lab=vddl}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=vddl}
N 20 0 50 0 {lab=vddl}
C {lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_IN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 150 20 190 {lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 120 50 120 {lab=vss}
C {lab_pin.sym} 50 120 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 30 20 90 {lab=in_b}
N 20 60 100 60 {lab=in_b}
C {lab_pin.sym} 100 60 0 1 {name=l5 sig_type=std_logic lab=in_b}
N -20 0 -60 0 {lab=in}
N -60 0 -60 120 {lab=in}
N -60 120 -20 120 {lab=in}
N -120 60 -60 60 {lab=in}
C {ipin.sym} -120 60 0 0 {name=p3 lab=in}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP_A
W=0.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MP_A, MP_B 0.5/2:
weak, so the pull-downs
win with 1.62 V of gate} 440 -90 0 0 0.22 0.22 {layer=8}
N 420 -30 420 -70 {lab=vdda}
C {lab_pin.sym} 420 -70 0 1 {name=l6 sig_type=std_logic lab=vdda}
N 420 0 450 0 {lab=vdda}
C {lab_pin.sym} 450 0 0 1 {name=l7 sig_type=std_logic lab=vdda}
N 380 0 340 0 {lab=node_b}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=node_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MP_B
W=0.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 660 -30 660 -70 {lab=vdda}
C {lab_pin.sym} 660 -70 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 660 0 690 0 {lab=vdda}
C {lab_pin.sym} 690 0 0 1 {name=l10 sig_type=std_logic lab=vdda}
N 620 0 580 0 {lab=node}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=node}
N 420 30 420 130 {lab=node}
N 660 30 660 130 {lab=node_b}
N 420 80 540 80 {lab=node}
N 540 80 540 130 {lab=node}
N 660 80 780 80 {lab=node_b}
N 780 80 780 130 {lab=node_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MN_RESET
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
T {MN_RESET, MN_SET 4/0.5:
overpower the latch with
1.62 V of gate at ss, -40 C} 340 250 0 0 0.22 0.22 {layer=8}
N 420 190 420 230 {lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l12 sig_type=std_logic lab=vss}
N 420 160 450 160 {lab=vss}
C {lab_pin.sym} 450 160 0 1 {name=l13 sig_type=std_logic lab=vss}
N 380 160 340 160 {lab=in_b}
C {lab_pin.sym} 340 160 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 160 0 0 {name=MN_CLEAR
W=2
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
T {MN_CLEAR, MN_PRESET 2/0.5:
full VDDA of gate, win over
MN_SET or MN_RESET
until the sequencer resets} 500 300 0 0 0.22 0.22 {layer=8}
N 540 190 540 230 {lab=vss}
C {lab_pin.sym} 540 230 0 1 {name=l15 sig_type=std_logic lab=vss}
N 540 160 570 160 {lab=vss}
C {lab_pin.sym} 570 160 0 1 {name=l16 sig_type=std_logic lab=vss}
N 500 160 500 200 {lab=clear}
C {ipin.sym} 500 200 0 0 {name=p5 lab=clear}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 160 0 0 {name=MN_SET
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
N 660 190 660 230 {lab=vss}
C {lab_pin.sym} 660 230 0 1 {name=l17 sig_type=std_logic lab=vss}
N 660 160 690 160 {lab=vss}
C {lab_pin.sym} 690 160 0 1 {name=l18 sig_type=std_logic lab=vss}
N 620 160 600 160 {lab=in}
C {lab_pin.sym} 600 160 0 0 {name=l19 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 160 0 0 {name=MN_PRESET
W=2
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
N 780 190 780 230 {lab=vss}
C {lab_pin.sym} 780 230 0 1 {name=l20 sig_type=std_logic lab=vss}
N 780 160 810 160 {lab=vss}
C {lab_pin.sym} 810 160 0 1 {name=l21 sig_type=std_logic lab=vss}
N 740 160 740 200 {lab=set}
C {ipin.sym} 740 200 0 0 {name=p4 lab=set}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP_OUTB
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
T {2/0.5: out_b rises
fast into 50 fF} 1040 -90 0 0 0.22 0.22 {layer=8}
N 1020 -30 1020 -70 {lab=vdda}
C {lab_pin.sym} 1020 -70 0 1 {name=l22 sig_type=std_logic lab=vdda}
N 1020 0 1050 0 {lab=vdda}
C {lab_pin.sym} 1050 0 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 120 0 0 {name=MN_OUTB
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
T {0.42/1: out_b falls
late and slowly} 1040 200 0 0 0.22 0.22 {layer=8}
N 1020 150 1020 190 {lab=vss}
C {lab_pin.sym} 1020 190 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1020 120 1050 120 {lab=vss}
C {lab_pin.sym} 1050 120 0 1 {name=l25 sig_type=std_logic lab=vss}
N 980 0 940 0 {lab=node}
N 940 0 940 120 {lab=node}
N 940 120 980 120 {lab=node}
N 900 60 940 60 {lab=node}
C {lab_pin.sym} 900 60 0 0 {name=l26 sig_type=std_logic lab=node}
N 1020 30 1020 90 {lab=out_b}
N 1020 60 1100 60 {lab=out_b}
N 1100 60 1180 60 {lab=out_b}
C {opin.sym} 1100 100 0 0 {name=p7 lab=out_b}
N 1100 60 1100 100 {lab=out_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 0 0 0 {name=MP_OUT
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
T {0.42/1: out rises
late and slowly} 1280 -90 0 0 0.22 0.22 {layer=8}
N 1260 -30 1260 -70 {lab=vdda}
C {lab_pin.sym} 1260 -70 0 1 {name=l27 sig_type=std_logic lab=vdda}
N 1260 0 1290 0 {lab=vdda}
C {lab_pin.sym} 1290 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 120 0 0 {name=MN_OUT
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
T {1/0.5: out falls
fast into 50 fF, so a
switch opens before
the next one closes} 1280 200 0 0 0.22 0.22 {layer=8}
N 1260 150 1260 190 {lab=vss}
C {lab_pin.sym} 1260 190 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1260 120 1290 120 {lab=vss}
C {lab_pin.sym} 1290 120 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1220 0 1180 0 {lab=out_b}
N 1180 0 1180 120 {lab=out_b}
N 1180 120 1220 120 {lab=out_b}
N 1260 30 1260 90 {lab=out}
N 1260 60 1340 60 {lab=out}
C {opin.sym} 1340 60 0 0 {name=p6 lab=out}
C {capa.sym} 400 520 0 0 {name=CW_node value=2f m=1}
N 400 490 400 470 {lab=node}
C {lab_pin.sym} 400 470 0 1 {name=l31 sig_type=std_logic lab=node}
N 400 550 400 570 {lab=vss}
C {lab_pin.sym} 400 570 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 560 520 0 0 {name=CW_node_b value=2f m=1}
N 560 490 560 470 {lab=node_b}
C {lab_pin.sym} 560 470 0 1 {name=l33 sig_type=std_logic lab=node_b}
N 560 550 560 570 {lab=vss}
C {lab_pin.sym} 560 570 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 720 520 0 0 {name=CW_out_b value=2f m=1}
N 720 490 720 470 {lab=out_b}
C {lab_pin.sym} 720 470 0 1 {name=l35 sig_type=std_logic lab=out_b}
N 720 550 720 570 {lab=vss}
C {lab_pin.sym} 720 570 0 1 {name=l36 sig_type=std_logic lab=vss}
T {about 20 um each, 0.1 fF per um} 380 600 0 0 0.22 0.22 {layer=8}
C {lab_pin.sym} 540 80 0 1 {name=l37 sig_type=std_logic lab=node}
C {lab_pin.sym} 780 80 0 1 {name=l38 sig_type=std_logic lab=node_b}
