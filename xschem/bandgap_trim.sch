v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_trim} -100 -200 0 0 0.6 0.6 {}
T {MT0 to MT4: each shorts its segment while
its trim pin is high. W = 160 um in 16
fingers sits between two limits: below 150
um the R_on drift with four switches on
exceeds 0.05 % of R0, above 166 um the
junction leakage into the isolated p-well
shunts more than 0.1 % of the 16 LSB segment
at ff, 125 C. L = 0.15 um gives the least
R_on and gate charge. 19 ohm at ss, -40 C, 5
% of the LSB.} 540 -60 0 0 0.2 0.2 {layer=8}
T {The bodies sit in an isolated p-well on s5,
so the body bias is at most the few
millivolts across the segments.} 540 250 0 0 0.2 0.2 {layer=8}
N 220 -70 220 -30 {lab=s0}
N 220 -70 420 -70 {lab=s0}
N 60 0 180 0 {lab=trim0}
N 220 0 320 0 {lab=s5}
N 220 30 220 110 {lab=s1}
N 220 70 420 70 {lab=s1}
N 60 140 180 140 {lab=trim1}
N 220 140 320 140 {lab=s5}
N 220 170 220 250 {lab=s2}
N 220 210 420 210 {lab=s2}
N 60 280 180 280 {lab=trim2}
N 220 280 320 280 {lab=s5}
N 220 310 220 390 {lab=s3}
N 220 350 420 350 {lab=s3}
N 60 420 180 420 {lab=trim3}
N 220 420 320 420 {lab=s5}
N 220 450 220 530 {lab=s4}
N 220 490 420 490 {lab=s4}
N 60 560 180 560 {lab=trim4}
N 220 560 320 560 {lab=s5}
N 220 590 220 630 {lab=s5}
N 220 630 420 630 {lab=s5}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=vss}
C {iopin.sym} 420 -70 0 0 {name=p2 lab=s0}
C {iopin.sym} 420 70 0 0 {name=p3 lab=s1}
C {iopin.sym} 420 210 0 0 {name=p4 lab=s2}
C {iopin.sym} 420 350 0 0 {name=p5 lab=s3}
C {iopin.sym} 420 490 0 0 {name=p6 lab=s4}
C {iopin.sym} 420 630 0 0 {name=p7 lab=s5}
C {ipin.sym} 60 0 0 0 {name=p8 lab=trim0}
C {ipin.sym} 60 140 0 0 {name=p9 lab=trim1}
C {ipin.sym} 60 280 0 0 {name=p10 lab=trim2}
C {ipin.sym} 60 420 0 0 {name=p11 lab=trim3}
C {ipin.sym} 60 560 0 0 {name=p12 lab=trim4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MT0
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
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 140 0 0 {name=MT1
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
C {lab_pin.sym} 320 140 0 1 {name=l2 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MT2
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
C {lab_pin.sym} 320 280 0 1 {name=l3 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=MT3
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
C {lab_pin.sym} 320 420 0 1 {name=l4 sig_type=std_logic lab=s5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 560 0 0 {name=MT4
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
C {lab_pin.sym} 320 560 0 1 {name=l5 sig_type=std_logic lab=s5}
