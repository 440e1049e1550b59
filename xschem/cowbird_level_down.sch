v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cowbird_level_down    VDDA to VDDL down-shifter} -200 -320 0 0 0.6 0.6 {}
T {The input stage is thick-oxide, because its gates see the full VDDA swing, and its PMOS well sits on vddl,
so no device here is tied to vdda. An input at VSS, as with VDDA absent, gives out low.} -200 -250 0 0 0.3 0.3 {}
T {Input inverter (VDDL, thick oxide)} -200 -140 0 0 0.45 0.45 {layer=4}
T {Output inverter (VDDL)} 340 -140 0 0 0.45 0.45 {layer=4}
T {Estimated wire load} 700 -140 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -200 300 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 340 0 0 {name=p1 lab=vddl}
C {iopin.sym} -200 380 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP_IN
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
T {2/0.5: 1.62 V of drive
at ss, -40 C} 40 -90 0 0 0.22 0.22 {layer=8}
N 20 -30 20 -70 {lab=vddl}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=vddl}
N 20 0 50 0 {lab=vddl}
C {lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=vddl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MN_IN
W=0.42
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
T {0.42/0.5: threshold
near vddl / 2} 40 200 0 0 0.22 0.22 {layer=8}
N 20 150 20 190 {lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 120 50 120 {lab=vss}
C {lab_pin.sym} 50 120 0 1 {name=l4 sig_type=std_logic lab=vss}
N -20 0 -60 0 {lab=in}
N -60 0 -60 120 {lab=in}
N -60 120 -20 120 {lab=in}
N -120 60 -60 60 {lab=in}
C {ipin.sym} -120 60 0 0 {name=p3 lab=in}
N 20 30 20 90 {lab=in_b}
N 20 60 340 60 {lab=in_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_OUT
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
drives one gate} 440 -90 0 0 0.22 0.22 {layer=8}
N 420 -30 420 -70 {lab=vddl}
C {lab_pin.sym} 420 -70 0 1 {name=l5 sig_type=std_logic lab=vddl}
N 420 0 450 0 {lab=vddl}
C {lab_pin.sym} 450 0 0 1 {name=l6 sig_type=std_logic lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN_OUT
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
N 420 150 420 190 {lab=vss}
C {lab_pin.sym} 420 190 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 120 450 120 {lab=vss}
C {lab_pin.sym} 450 120 0 1 {name=l8 sig_type=std_logic lab=vss}
N 380 0 340 0 {lab=in_b}
N 340 0 340 120 {lab=in_b}
N 340 120 380 120 {lab=in_b}
N 420 30 420 90 {lab=out}
N 420 60 500 60 {lab=out}
C {opin.sym} 500 60 0 0 {name=p4 lab=out}
C {capa.sym} 760 0 0 0 {name=CW_in_b value=2f m=1}
N 760 -30 760 -50 {lab=in_b}
C {lab_pin.sym} 760 -50 0 1 {name=l9 sig_type=std_logic lab=in_b}
N 760 30 760 50 {lab=vss}
C {lab_pin.sym} 760 50 0 1 {name=l10 sig_type=std_logic lab=vss}
T {about 20 um, 0.1 fF per um} 740 80 0 0 0.22 0.22 {layer=8}
C {lab_pin.sym} 340 120 0 0 {name=l11 sig_type=std_logic lab=in_b}
