v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/typeout_schematics.py from tools/cells.py. Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}
T {inverter} 170 -40 0 0 0.2 0.2 {layer=8}
T {inverter} 870 -40 0 0 0.2 0.2 {layer=8}
T {lvt: 1.0 V passes with 0.3 V overdrive
at ss -40 C} 1570 -40 0 0 0.2 0.2 {layer=8}
T {nfet half of the 1.000 V gate} 2270 -40 0 0 0.2 0.2 {layer=8}
T {pfet half of the 0.600 V gate} 170 260 0 0 0.2 0.2 {layer=8}
T {0.6 V passes with V_GS 1.0 V} 870 260 0 0 0.2 0.2 {layer=8}
N 20 30 20 50 {lab=range_b}
N -40 0 -20 0 {lab=range}
N 20 -50 20 -30 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 720 -50 720 -30 {lab=range_b}
N 660 0 680 0 {lab=range}
N 720 30 720 50 {lab=vss}
N 720 0 740 0 {lab=vss}
N 1420 30 1420 50 {lab=in_1v0}
N 1360 0 1380 0 {lab=range}
N 1420 -50 1420 -30 {lab=vref}
N 1420 0 1440 0 {lab=vdd}
N 2120 -50 2120 -30 {lab=in_1v0}
N 2060 0 2080 0 {lab=range_b}
N 2120 30 2120 50 {lab=vref}
N 2120 0 2140 0 {lab=vss}
N 20 330 20 350 {lab=in_0v6}
N -40 300 -20 300 {lab=range_b}
N 20 250 20 270 {lab=vref}
N 20 300 40 300 {lab=vdd}
N 720 250 720 270 {lab=in_0v6}
N 660 300 680 300 {lab=range}
N 720 330 720 350 {lab=vref}
N 720 300 740 300 {lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=range}
C {iopin.sym} -400 120 0 0 {name=p4 lab=in_1v0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=in_0v6}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP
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
C {lab_pin.sym} 20 50 3 0 {name=l1 sig_type=std_logic lab=range_b}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 -50 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MIN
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
C {lab_pin.sym} 720 -50 1 0 {name=l5 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=range}
C {lab_pin.sym} 720 50 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP1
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
C {lab_pin.sym} 1420 50 3 0 {name=l9 sig_type=std_logic lab=in_1v0}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=range}
C {lab_pin.sym} 1420 -50 1 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1440 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MN1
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
C {lab_pin.sym} 2120 -50 1 0 {name=l13 sig_type=std_logic lab=in_1v0}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 2120 50 3 0 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2140 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP6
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
C {lab_pin.sym} 20 350 3 0 {name=l17 sig_type=std_logic lab=in_0v6}
C {lab_pin.sym} -40 300 0 0 {name=l18 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 20 250 1 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 40 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MN6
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
C {lab_pin.sym} 720 250 1 0 {name=l21 sig_type=std_logic lab=in_0v6}
C {lab_pin.sym} 660 300 0 0 {name=l22 sig_type=std_logic lab=range}
C {lab_pin.sym} 720 350 3 0 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 300 0 1 {name=l24 sig_type=std_logic lab=vss}
