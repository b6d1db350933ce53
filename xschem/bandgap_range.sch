v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_range} -400 -420 0 0 0.6 0.6 {}
T {Inverter, minimum size: it
drives only four small gates.} -400 -200 0 0 0.2 0.2 {layer=8}
T {MP1: lvt, so 1.0 V passes with 0.3 V
of overdrive at ss, 1.62 V, -40 C.
MN1: nfet half of the 1.000 V gate.} 180 -330 0 0 0.2 0.2 {layer=8}
T {MN6: 0.6 V passes with 1.0 V of
V_GS. MP6: pfet half of the 0.600 V
gate.} 180 400 0 0 0.2 0.2 {layer=8}
N -180 -120 -180 -100 {lab=vdd}
N -180 100 -180 120 {lab=vss}
N -220 -70 -220 70 {lab=range}
N -400 0 -220 0 {lab=range}
N -180 -40 -180 40 {lab=range_b}
N -180 0 -120 0 {lab=range_b}
N -180 -70 -80 -70 {lab=vdd}
N -180 70 -80 70 {lab=vss}
N 220 -200 220 -170 {lab=vref}
N 220 -200 560 -200 {lab=vref}
N 560 -200 560 -170 {lab=vref}
N 220 -110 220 -80 {lab=in_1v0}
N 220 -80 560 -80 {lab=in_1v0}
N 560 -110 560 -80 {lab=in_1v0}
N 560 -200 800 -200 {lab=vref}
N 60 -80 220 -80 {lab=in_1v0}
N 160 -140 180 -140 {lab=range}
N 500 -140 520 -140 {lab=range_b}
N 220 -140 320 -140 {lab=vdd}
N 560 -140 660 -140 {lab=vss}
N 220 200 220 230 {lab=vref}
N 220 200 560 200 {lab=vref}
N 560 200 560 230 {lab=vref}
N 220 290 220 320 {lab=in_0v6}
N 220 320 560 320 {lab=in_0v6}
N 560 290 560 320 {lab=in_0v6}
N 560 200 800 200 {lab=vref}
N 60 320 220 320 {lab=in_0v6}
N 160 260 180 260 {lab=range_b}
N 500 260 520 260 {lab=range}
N 220 260 320 260 {lab=vdd}
N 560 260 660 260 {lab=vss}
N 800 -200 800 200 {lab=vref}
N 800 0 900 0 {lab=vref}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p3 lab=range}
C {iopin.sym} 60 -80 0 1 {name=p4 lab=in_1v0}
C {iopin.sym} 60 320 0 1 {name=p5 lab=in_0v6}
C {opin.sym} 900 0 0 0 {name=p6 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} -200 -70 0 0 {name=MIP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 70 0 0 {name=MIN
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -120 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 120 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 0 0 1 {name=l3 sig_type=std_logic lab=range_b}
C {lab_pin.sym} -80 -70 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=MP1
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -140 2 1 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 160 -140 0 0 {name=l6 sig_type=std_logic lab=range}
C {lab_pin.sym} 500 -140 0 0 {name=l7 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 320 -140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MP6
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 260 2 1 {name=MN6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 160 260 0 0 {name=l10 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 500 260 0 0 {name=l11 sig_type=std_logic lab=range}
C {lab_pin.sym} 320 260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l13 sig_type=std_logic lab=vss}
