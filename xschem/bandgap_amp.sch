v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_amp} -1600 -600 0 0 0.6 0.6 {}
T {MNB: diode for the 1 uA bias leg of the
core. RF: 4 Mohm with MCF, a 5 kHz filter.
MCF, a MOS capacitor in two halves, filters
the second-stage sink to break the local
positive loop through the bias leg.} -1600 600 0 0 0.2 0.2 {layer=8}
T {MNM: 0.25 uA into the PMOS
bias diode MPD.} -1000 600 0 0 0.2 0.2 {layer=8}
T {Tail boost while the pair is off.
MBP: about 20 nA detector load. MBD
detects the load diode off, so the
boost runs only while the pair draws
no current. MBF: native follower,
charges the pair wells on the tail
(about 30 pF) within microseconds of
start-up.} -1600 20 0 0 0.2 0.2 {layer=8}
T {MPT: tail of 1 uA in two halves. W/L 10 keeps it
in weak inversion, saturated on the 0.26 V that
the pair leaves at ss, 1.62 V, -40 C.} 120 -360 0 0 0.2 0.2 {layer=8}
T {M1, M2: pfet_01v8 pair, four units a side, 6400 um2 a side for
0.10 mV sigma. W/L 100 in weak inversion leaves the tail 0.26
V at ss, 1.62 V, -40 C. The wells on the tail keep vdd off the
taps.} -150 -60 0 0 0.2 0.2 {layer=8}
T {M3, M4, M6, M7: loads of 1600 um2 in four units. The body on the
source puts the gate capacitance across the degeneration, so the
mirror pole stays near 150 kHz. R3, R4, R6, R7: 600 kohm, 0.31 V at
tt, cut the load share of the offset about eight times. The pair drain
at ff, 125 C allows no more.} -600 600 0 0 0.2 0.2 {layer=8}
T {MCL holds y up while the mirror is still off
at start-up, so the output stage cannot lift
the gate. M10L limits the output to about
2.5 uA, so the start-up pull-down wins. It
drops 15 mV in normal operation.} 1150 -330 0 0 0.2 0.2 {layer=8}
T {M10: weak inversion, 13 uS at 0.7 uA, keeps
the output pole high under the core mirror
gates.} 1150 -170 0 0 0.2 0.2 {layer=8}
T {M11: 0.7 uA sink. R11: 250 kohm
degeneration, so the sink hardly moves with
the gate.} 1150 400 0 0 0.2 0.2 {layer=8}
T {CC: 7 pF Miller capacitor, the loop crosses
near 30 kHz. RZ: 950 kohm zero near the tap
poles, on the output side because its
substrate capacitance on y would stop the
gate following vdd.} 1150 60 0 0 0.2 0.2 {layer=8}
T {M8, M9: mirror of 3200 um2 in eight units, pole near 90 kHz. W/L 1
keeps the diode saturated at ff, 125 C. R8, R9: 750 kohm, 0.39 V at
tt. More would starve the load drains at ss, 1.62 V, -40 C.} -700 -470 0 0 0.2 0.2 {layer=8}
N -1600 -400 1100 -400 {lab=vdd}
N -1540 340 -1380 340 {lab=bias}
N -1540 400 -1520 400 {lab=bias}
N -1540 340 -1540 400 {lab=bias}
N -1480 340 -1480 370 {lab=bias}
N -1480 280 -1480 340 {lab=bias}
N -1480 430 -1480 450 {lab=vss}
N -1480 400 -1420 400 {lab=vss}
N -1350 360 -1350 380 {lab=vss}
N -1320 340 -1220 340 {lab=biasf}
N -1220 340 -1100 340 {lab=biasf}
N -1220 340 -1220 440 {lab=biasf}
N -1180 410 -1120 410 {lab=vss}
N -1180 440 -1120 440 {lab=vss}
N -1180 470 -1180 490 {lab=vss}
N -940 400 -920 400 {lab=bias}
N -880 430 -880 450 {lab=vss}
N -880 400 -820 400 {lab=vss}
N -880 -400 -880 -330 {lab=vdd}
N -880 -300 -820 -300 {lab=vdd}
N -940 -300 -920 -300 {lab=}
N -940 -300 -940 -240 {lab=}
N -940 -240 -880 -240 {lab=}
N -880 -270 -880 0 {lab=pb}
N -880 0 -880 370 {lab=pb}
N -1280 -400 -1280 -330 {lab=vdd}
N -1340 -300 -1320 -300 {lab=pb}
N -1280 -300 -1220 -300 {lab=vdd}
N -1280 -270 -1280 -90 {lab=bd}
N -1340 -60 -1320 -60 {lab=n1}
N -1280 -30 -1280 -10 {lab=vss}
N -1280 -60 -1220 -60 {lab=vss}
N -1280 -180 -1200 -180 {lab=bd}
N -1200 -180 -1120 -180 {lab=bd}
N -1080 -400 -1080 -210 {lab=vdd}
N -1080 -150 -1080 -130 {lab=tail}
N -1080 -180 -1020 -180 {lab=vss}
N 20 -400 20 -330 {lab=vdd}
N -40 -300 -20 -300 {lab=pb}
N 20 -300 80 -300 {lab=vdd}
N 20 -270 20 -220 {lab=tail}
N -180 -220 220 -220 {lab=tail}
N -180 -220 -180 -170 {lab=tail}
N 220 -220 220 -170 {lab=tail}
N -180 -140 -120 -140 {lab=tail}
N 220 -140 280 -140 {lab=tail}
N -260 -140 -220 -140 {lab=inp}
N 120 -140 180 -140 {lab=inn}
N -180 -110 -180 60 {lab=n2}
N -180 60 -180 170 {lab=n2}
N 220 -110 220 60 {lab=n1}
N 220 60 220 170 {lab=n1}
N -240 200 -220 200 {lab=}
N -240 150 -240 200 {lab=}
N -240 150 -180 150 {lab=}
N 160 200 180 200 {lab=}
N 160 150 160 200 {lab=}
N 160 150 220 150 {lab=}
N -540 200 -520 200 {lab=n2}
N 460 200 480 200 {lab=n1}
N -180 230 -180 255 {lab=r4}
N -180 255 -180 280 {lab=r4}
N -180 200 -120 200 {lab=r4}
N -220 310 -200 310 {lab=vss}
N -180 340 -180 360 {lab=vss}
N 220 230 220 255 {lab=r3}
N 220 255 220 280 {lab=r3}
N 220 200 280 200 {lab=r3}
N 180 310 200 310 {lab=vss}
N 220 340 220 360 {lab=vss}
N -480 230 -480 255 {lab=r7}
N -480 255 -480 280 {lab=r7}
N -480 200 -420 200 {lab=r7}
N -520 310 -500 310 {lab=vss}
N -480 340 -480 360 {lab=vss}
N 520 230 520 255 {lab=r6}
N 520 255 520 280 {lab=r6}
N 520 200 580 200 {lab=r6}
N 480 310 500 310 {lab=vss}
N 520 340 520 360 {lab=vss}
N -480 -110 -480 60 {lab=n3}
N -480 60 -480 170 {lab=n3}
N -540 -140 -520 -140 {lab=}
N -540 -140 -540 -90 {lab=}
N -540 -90 -480 -90 {lab=}
N 520 -110 520 120 {lab=y}
N 520 120 520 170 {lab=y}
N 460 -140 480 -140 {lab=n3}
N -480 -400 -480 -300 {lab=vdd}
N -480 -240 -480 -205 {lab=r8}
N -480 -205 -480 -170 {lab=r8}
N -480 -140 -420 -140 {lab=r8}
N -520 -270 -500 -270 {lab=vss}
N 520 -400 520 -300 {lab=vdd}
N 520 -240 520 -205 {lab=r9}
N 520 -205 520 -170 {lab=r9}
N 520 -140 580 -140 {lab=r9}
N 480 -270 500 -270 {lab=vss}
N 760 -400 760 -280 {lab=vdd}
N 700 -250 720 -250 {lab=n3}
N 760 -250 800 -250 {lab=vss}
N 1000 -400 1000 -310 {lab=vdd}
N 940 -280 960 -280 {lab=pb}
N 1000 -280 1060 -280 {lab=vdd}
N 1000 -250 1000 -220 {lab=s10}
N 1000 -220 1000 -190 {lab=s10}
N 1000 -160 1060 -160 {lab=vdd}
N 520 -40 760 -40 {lab=y}
N 760 -160 760 -40 {lab=y}
N 760 -160 960 -160 {lab=y}
N 760 -220 760 -160 {lab=y}
N 520 60 850 60 {lab=y}
N 850 60 850 90 {lab=y}
N 850 150 850 180 {lab=cz}
N 850 180 850 210 {lab=cz}
N 810 240 830 240 {lab=vss}
N 1000 -130 1000 390 {lab=out}
N 850 270 850 300 {lab=out}
N 850 300 1000 300 {lab=out}
N 1000 -60 1100 -60 {lab=out}
N 940 420 960 420 {lab=biasf}
N 1000 420 1060 420 {lab=vss}
N 1000 450 1000 470 {lab=r11}
N 1000 470 1000 500 {lab=r11}
N 960 530 980 530 {lab=vss}
N 1000 560 1000 580 {lab=vss}
C {iopin.sym} -1600 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1600 -340 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} 120 -140 0 0 {name=p4 lab=inn}
C {opin.sym} 1100 -60 0 0 {name=p5 lab=out}
C {iopin.sym} -1480 280 0 1 {name=p6 lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} -1500 400 0 0 {name=MNB
W=1
L=8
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
C {lab_pin.sym} -1480 450 3 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 400 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1350 340 3 0 {name=RF
W=0.35
L=4307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1350 380 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1100 340 0 1 {name=l4 sig_type=std_logic lab=biasf}
C {sky130_fd_pr/nfet_01v8.sym} -1200 440 0 0 {name=MCF[1:2]
W=20
L=20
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
C {lab_pin.sym} -1120 410 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 440 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 490 3 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 0 {name=MNM
W=0.5
L=16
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
C {lab_pin.sym} -940 400 0 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} -880 450 3 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 400 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -300 0 0 {name=MPD
W=20
L=8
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
C {lab_pin.sym} -820 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 0 0 1 {name=l12 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -300 0 0 {name=MBP
W=1
L=8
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
C {lab_pin.sym} -1340 -300 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} -1220 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -60 0 0 {name=MBD
W=0.42
L=1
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
C {lab_pin.sym} -1340 -60 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1280 -10 3 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1100 -180 0 0 {name=MBF
W=2
L=0.9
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
model=nfet_03v3_nvt
spiceprefix=X}
C {lab_pin.sym} -1200 -180 1 0 {name=l18 sig_type=std_logic lab=bd}
C {lab_pin.sym} -1080 -130 3 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1020 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPT[1:2]
W=40
L=8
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
C {lab_pin.sym} -40 -300 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=M2[1:4]
W=400
L=4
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=M1[1:4]
W=400
L=4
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
C {lab_pin.sym} -180 -220 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 -140 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -140 0 1 {name=l25 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M4[1:4]
W=40
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3[1:4]
W=40
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=M7[1:4]
W=40
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6[1:4]
W=40
L=10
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
C {lab_pin.sym} -180 60 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 60 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} -540 200 0 0 {name=l28 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 200 0 0 {name=l29 sig_type=std_logic lab=n1}
C {sky130_fd_pr/res_high_po.sym} -180 310 0 0 {name=R4
W=2.85
L=5262
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 255 0 0 {name=l30 sig_type=std_logic lab=r4}
C {lab_pin.sym} -120 200 0 1 {name=l31 sig_type=std_logic lab=r4}
C {lab_pin.sym} -220 310 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 360 3 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 310 0 0 {name=R3
W=2.85
L=5262
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 255 0 0 {name=l34 sig_type=std_logic lab=r3}
C {lab_pin.sym} 280 200 0 1 {name=l35 sig_type=std_logic lab=r3}
C {lab_pin.sym} 180 310 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 360 3 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -480 310 0 0 {name=R7
W=2.85
L=5262
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -480 255 0 0 {name=l38 sig_type=std_logic lab=r7}
C {lab_pin.sym} -420 200 0 1 {name=l39 sig_type=std_logic lab=r7}
C {lab_pin.sym} -520 310 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 360 3 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 310 0 0 {name=R6
W=2.85
L=5262
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 255 0 0 {name=l42 sig_type=std_logic lab=r6}
C {lab_pin.sym} 580 200 0 1 {name=l43 sig_type=std_logic lab=r6}
C {lab_pin.sym} 480 310 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 360 3 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -140 0 0 {name=M8[1:8]
W=20
L=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -140 0 0 {name=M9[1:8]
W=20
L=20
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
C {lab_pin.sym} -480 60 0 0 {name=l46 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 120 0 1 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 460 -140 0 0 {name=l48 sig_type=std_logic lab=n3}
C {sky130_fd_pr/res_high_po.sym} -480 -270 0 0 {name=R8
W=2.85
L=6573
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -480 -205 0 0 {name=l49 sig_type=std_logic lab=r8}
C {lab_pin.sym} -420 -140 0 1 {name=l50 sig_type=std_logic lab=r8}
C {lab_pin.sym} -520 -270 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 -270 0 0 {name=R9
W=2.85
L=6573
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -205 0 0 {name=l52 sig_type=std_logic lab=r9}
C {lab_pin.sym} 580 -140 0 1 {name=l53 sig_type=std_logic lab=r9}
C {lab_pin.sym} 480 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -250 0 0 {name=MCL
W=0.42
L=4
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
C {lab_pin.sym} 700 -250 0 0 {name=l55 sig_type=std_logic lab=n3}
C {lab_pin.sym} 800 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -280 0 0 {name=M10L
W=100
L=4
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
C {lab_pin.sym} 940 -280 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 -280 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -160 0 0 {name=M10
W=40
L=2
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
C {lab_pin.sym} 1000 -220 0 1 {name=l59 sig_type=std_logic lab=s10}
C {lab_pin.sym} 1060 -160 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 120 0 0 {name=CC
model=cap_mim_m3_1
W=60
L=60
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 850 240 0 0 {name=RZ
W=0.69
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 850 180 0 0 {name=l61 sig_type=std_logic lab=cz}
C {lab_pin.sym} 810 240 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=M11
W=7
L=8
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
C {lab_pin.sym} 940 420 0 0 {name=l63 sig_type=std_logic lab=biasf}
C {lab_pin.sym} 1060 420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 530 0 0 {name=R11
W=1.41
L=1083
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 470 0 1 {name=l65 sig_type=std_logic lab=r11}
C {lab_pin.sym} 960 530 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 580 3 0 {name=l67 sig_type=std_logic lab=vss}
