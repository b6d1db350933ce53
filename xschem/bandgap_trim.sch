v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/typeout_schematics.py from tools/cells.py. Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}
T {shorts its segment when trim high; body
on s5 keeps the body bias to the few mV
across the segments} 170 -40 0 0 0.2 0.2 {layer=8}
T {shorts its segment when trim high; body
on s5 keeps the body bias to the few mV
across the segments} 870 -40 0 0 0.2 0.2 {layer=8}
T {shorts its segment when trim high; body
on s5 keeps the body bias to the few mV
across the segments} 1570 -40 0 0 0.2 0.2 {layer=8}
T {shorts its segment when trim high; body
on s5 keeps the body bias to the few mV
across the segments} 2270 -40 0 0 0.2 0.2 {layer=8}
T {shorts its segment when trim high; body
on s5 keeps the body bias to the few mV
across the segments} 170 260 0 0 0.2 0.2 {layer=8}
N 20 -50 20 -30 {lab=s0}
N -40 0 -20 0 {lab=trim0}
N 20 30 20 50 {lab=s1}
N 20 0 40 0 {lab=s5}
N 720 -50 720 -30 {lab=s1}
N 660 0 680 0 {lab=trim1}
N 720 30 720 50 {lab=s2}
N 720 0 740 0 {lab=s5}
N 1420 -50 1420 -30 {lab=s2}
N 1360 0 1380 0 {lab=trim2}
N 1420 30 1420 50 {lab=s3}
N 1420 0 1440 0 {lab=s5}
N 2120 -50 2120 -30 {lab=s3}
N 2060 0 2080 0 {lab=trim3}
N 2120 30 2120 50 {lab=s4}
N 2120 0 2140 0 {lab=s5}
N 20 250 20 270 {lab=s4}
N -40 300 -20 300 {lab=trim4}
N 20 330 20 350 {lab=s5}
N 20 300 40 300 {lab=s5}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p2 lab=s0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=s1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=s2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=s3}
C {iopin.sym} -400 200 0 0 {name=p6 lab=s4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=s5}
C {iopin.sym} -400 280 0 0 {name=p8 lab=trim0}
C {iopin.sym} -400 320 0 0 {name=p9 lab=trim1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=trim2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=trim3}
C {iopin.sym} -400 440 0 0 {name=p12 lab=trim4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT0
W=160
L=0.15
nf=16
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
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=s0}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MT1
W=160
L=0.15
nf=16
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
C {lab_pin.sym} 720 -50 1 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 50 3 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MT2
W=160
L=0.15
nf=16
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
C {lab_pin.sym} 1420 -50 1 0 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1420 50 3 0 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1440 0 0 1 {name=l12 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MT3
W=160
L=0.15
nf=16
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
C {lab_pin.sym} 2120 -50 1 0 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2120 50 3 0 {name=l15 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2140 0 0 1 {name=l16 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MT4
W=160
L=0.15
nf=16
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
C {lab_pin.sym} 20 250 1 0 {name=l17 sig_type=std_logic lab=s4}
C {lab_pin.sym} -40 300 0 0 {name=l18 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 350 3 0 {name=l19 sig_type=std_logic lab=s5}
C {lab_pin.sym} 40 300 0 1 {name=l20 sig_type=std_logic lab=s5}
