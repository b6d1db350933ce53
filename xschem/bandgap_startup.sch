v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_startup} -300 -600 0 0 0.6 0.6 {}
T {RB: 20 Mohm reference, about
60 nA. MNB: reference diode,
four fingers.} -100 160 0 0 0.2 0.2 {layer=8}
T {MNU: PMOS bias, a quarter of
the reference. MPU0: PMOS bias
diode.} 250 160 0 0 0.2 0.2 {layer=8}
T {MREP: replica diode, ten unit
fingers, so its V_SG cancels
that of MCMP. RS: 1.8 Mohm
sense drop, releases once Q1
takes about a fifth of leg A
at any current.} 600 160 0 0 0.2 0.2 {layer=8}
T {MCMP: comparator, one unit
finger in the same model bin
as the replica. Only its gate
touches the tap. MNRA:
comparator load, a quarter of
the reference, so there is no
release below 15 nA of sense
current.} 1000 230 0 0 0.2 0.2 {layer=8}
T {MPL, MK2: gain stage, the load
in two fingers.} 1250 160 0 0 0.2 0.2 {layer=8}
T {MIP, MIN: trip inverter.} 1600 160 0 0 0.2 0.2 {layer=8}
T {MPU1 and MNDN: kick charge and
discharge currents, one finger
each. MSU, MSD: switches. CK:
0.8 pF, so kick ramps at about
18 mV/us either way and the
amplifier can take over at
release.} 1950 380 0 0 0.2 0.2 {layer=8}
T {MPX: bias of the precharge
level. MNX2, MNX1: the level,
two diodes.} 2450 380 0 0 0.2 0.2 {layer=8}
T {MPF: fast precharge, eight
fingers. MSF: precharge
switch. MSX: follower, stops
the precharge one V_GS up,
just below where MPD conducts.} 2800 380 0 0 0.2 0.2 {layer=8}
T {MPD: sinks 1.8 to 3.2 times
what the amplifier output can
source. RPD: 20 kohm
degeneration limits the pull-
down.} 3200 400 0 0 0.2 0.2 {layer=8}
N -300 -400 3000 -400 {lab=vdd}
N 0 -400 0 -280 {lab=vdd}
N -40 -250 -20 -250 {lab=vss}
N 0 -220 0 -100 {lab=nb}
N 0 -100 0 20 {lab=nb}
N -60 50 -40 50 {lab=}
N -60 0 -60 50 {lab=}
N -60 0 0 0 {lab=}
N 0 50 60 50 {lab=vss}
N 0 80 0 100 {lab=vss}
N 350 -400 350 -280 {lab=vdd}
N 290 -250 310 -250 {lab=}
N 290 -250 290 -200 {lab=}
N 290 -200 350 -200 {lab=}
N 350 -250 410 -250 {lab=vdd}
N 350 -220 350 -100 {lab=pu}
N 350 -100 350 20 {lab=pu}
N 290 50 310 50 {lab=nb}
N 350 50 410 50 {lab=vss}
N 350 80 350 100 {lab=vss}
N 560 -280 1100 -280 {lab=sense}
N 700 -280 700 -230 {lab=sense}
N 640 -200 660 -200 {lab=}
N 640 -200 640 -150 {lab=}
N 640 -150 700 -150 {lab=}
N 700 -200 760 -200 {lab=sense}
N 700 -170 700 -70 {lab=rep}
N 700 -70 700 30 {lab=rep}
N 660 60 680 60 {lab=vss}
N 700 90 700 110 {lab=vss}
N 1100 -280 1100 -230 {lab=sense}
N 1100 -200 1160 -200 {lab=sense}
N 1100 -170 1100 -50 {lab=det}
N 1100 -50 1100 70 {lab=det}
N 1040 100 1060 100 {lab=nb}
N 1100 100 1160 100 {lab=vss}
N 1100 130 1100 150 {lab=vss}
N 980 -200 1060 -200 {lab=tap_a}
N 1350 -400 1350 -280 {lab=vdd}
N 1290 -250 1310 -250 {lab=pu}
N 1350 -250 1410 -250 {lab=vdd}
N 1350 -220 1350 -100 {lab=nt}
N 1350 -100 1350 20 {lab=nt}
N 1290 50 1310 50 {lab=det}
N 1350 50 1410 50 {lab=vss}
N 1350 80 1350 100 {lab=vss}
N 1700 -400 1700 -280 {lab=vdd}
N 1640 -250 1660 -250 {lab=nt}
N 1700 -250 1760 -250 {lab=vdd}
N 1700 -220 1700 -100 {lab=tr}
N 1700 -100 1700 20 {lab=tr}
N 1640 50 1660 50 {lab=nt}
N 1700 50 1760 50 {lab=vss}
N 1700 80 1700 100 {lab=vss}
N 2050 -400 2050 -330 {lab=vdd}
N 1990 -300 2010 -300 {lab=pu}
N 2050 -300 2110 -300 {lab=vdd}
N 2050 -270 2050 -215 {lab=up}
N 2050 -215 2050 -160 {lab=up}
N 1990 -130 2010 -130 {lab=tr}
N 2050 -130 2110 -130 {lab=vdd}
N 2050 -100 2050 -45 {lab=kick}
N 2050 -45 2050 10 {lab=kick}
N 1990 40 2010 40 {lab=tr}
N 2050 40 2110 40 {lab=vss}
N 2050 70 2050 125 {lab=dn}
N 2050 125 2050 180 {lab=dn}
N 1990 210 2010 210 {lab=nb}
N 2050 210 2110 210 {lab=vss}
N 2050 240 2050 260 {lab=vss}
N 2250 60 2250 80 {lab=kick}
N 2250 140 2250 160 {lab=vss}
N 2550 -400 2550 -330 {lab=vdd}
N 2490 -300 2510 -300 {lab=pu}
N 2550 -300 2610 -300 {lab=vdd}
N 2550 -270 2550 -190 {lab=nx}
N 2550 -190 2550 -110 {lab=nx}
N 2490 -80 2510 -80 {lab=}
N 2490 -130 2490 -80 {lab=}
N 2490 -130 2550 -130 {lab=}
N 2550 -80 2610 -80 {lab=vss}
N 2550 -50 2550 30 {lab=nx1}
N 2550 30 2550 110 {lab=nx1}
N 2490 140 2510 140 {lab=}
N 2490 90 2490 140 {lab=}
N 2490 90 2550 90 {lab=}
N 2550 140 2610 140 {lab=vss}
N 2550 170 2550 190 {lab=vss}
N 2900 -400 2900 -330 {lab=vdd}
N 2840 -300 2860 -300 {lab=pu}
N 2900 -300 2960 -300 {lab=vdd}
N 2900 -270 2900 -190 {lab=f0}
N 2900 -190 2900 -110 {lab=f0}
N 2840 -80 2860 -80 {lab=tr}
N 2900 -80 2960 -80 {lab=vdd}
N 2900 -50 2900 30 {lab=f}
N 2900 30 2900 110 {lab=f}
N 2840 140 2860 140 {lab=nx}
N 2900 140 2960 140 {lab=vss}
N 2900 170 2900 190 {lab=kick}
N 3240 -80 3260 -80 {lab=kick}
N 3300 -80 3360 -80 {lab=vss}
N 3300 -50 3300 30 {lab=pds}
N 3300 30 3300 110 {lab=pds}
N 3260 140 3280 140 {lab=vss}
N 3300 170 3300 190 {lab=vss}
N 3300 -170 3300 -110 {lab=gate}
N 3300 -170 3420 -170 {lab=gate}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -340 0 1 {name=p2 lab=vss}
C {iopin.sym} 3420 -170 0 0 {name=p3 lab=gate}
C {iopin.sym} 560 -280 0 1 {name=p4 lab=sense}
C {ipin.sym} 980 -200 0 0 {name=p5 lab=tap_a}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RB
W=0.35
L=21537
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -40 -250 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 50 0 0 {name=MNB
W=4
L=2
nf=4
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
C {lab_pin.sym} 0 -100 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 100 3 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 330 -250 0 0 {name=MPU0
W=1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 410 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 330 50 0 0 {name=MNU
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 350 -100 0 0 {name=l6 sig_type=std_logic lab=pu}
C {lab_pin.sym} 290 50 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 410 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 100 3 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 0 0 {name=MREP
W=10
L=2
nf=10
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
C {lab_pin.sym} 760 -200 0 1 {name=l10 sig_type=std_logic lab=sense}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 0 {name=RS
W=0.35
L=1937.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -70 0 0 {name=l11 sig_type=std_logic lab=rep}
C {lab_pin.sym} 660 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 110 3 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MCMP
W=1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1160 -200 0 1 {name=l14 sig_type=std_logic lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MNRA
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 -50 0 0 {name=l15 sig_type=std_logic lab=det}
C {lab_pin.sym} 1040 100 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1160 100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 150 3 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -250 0 0 {name=MPL
W=2
L=1
nf=2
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
C {lab_pin.sym} 1290 -250 0 0 {name=l19 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1410 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1330 50 0 0 {name=MK2
W=2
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
C {lab_pin.sym} 1350 -100 0 0 {name=l21 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1290 50 0 0 {name=l22 sig_type=std_logic lab=det}
C {lab_pin.sym} 1410 50 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 100 3 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -250 0 0 {name=MIP
W=0.42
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
C {lab_pin.sym} 1640 -250 0 0 {name=l25 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1760 -250 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 50 0 0 {name=MIN
W=0.42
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
C {lab_pin.sym} 1700 -100 0 0 {name=l27 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1640 50 0 0 {name=l28 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1760 50 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 100 3 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -300 0 0 {name=MPU1
W=1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1990 -300 0 0 {name=l31 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2110 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -130 0 0 {name=MSU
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
C {lab_pin.sym} 2050 -215 0 0 {name=l33 sig_type=std_logic lab=up}
C {lab_pin.sym} 1990 -130 0 0 {name=l34 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2110 -130 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2030 40 0 0 {name=MSD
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2050 -45 0 0 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1990 40 0 0 {name=l37 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2110 40 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2030 210 0 0 {name=MNDN
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2050 125 0 0 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1990 210 0 0 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2110 210 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 260 3 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 110 0 0 {name=CK
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {lab_pin.sym} 2250 60 1 0 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2250 160 3 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2530 -300 0 0 {name=MPX
W=1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2490 -300 0 0 {name=l45 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2610 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2530 -80 0 0 {name=MNX2
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2550 -190 0 0 {name=l47 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2610 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2530 140 0 0 {name=MNX1
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2550 30 0 0 {name=l49 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 2610 140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 190 3 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -300 0 0 {name=MPF
W=8
L=1
nf=8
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
C {lab_pin.sym} 2840 -300 0 0 {name=l52 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2960 -300 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -80 0 0 {name=MSF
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
C {lab_pin.sym} 2900 -190 0 0 {name=l54 sig_type=std_logic lab=f0}
C {lab_pin.sym} 2840 -80 0 0 {name=l55 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2960 -80 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 140 0 0 {name=MSX
W=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2900 30 0 0 {name=l57 sig_type=std_logic lab=f}
C {lab_pin.sym} 2840 140 0 0 {name=l58 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2960 140 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 190 3 0 {name=l60 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -80 0 0 {name=MPD
W=2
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
C {lab_pin.sym} 3240 -80 0 0 {name=l61 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3360 -80 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 140 0 0 {name=RPD
W=0.35
L=21.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 30 0 0 {name=l63 sig_type=std_logic lab=pds}
C {lab_pin.sym} 3260 140 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 190 3 0 {name=l65 sig_type=std_logic lab=vss}
