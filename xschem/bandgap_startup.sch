v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/typeout_schematics.py from tools/cells.py. Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}
T {replica diode, ten unit fingers; its Vsg
cancels that of MCMP} 170 -40 0 0 0.2 0.2 {layer=8}
T {1.8M sense drop; releases once Q1 takes
about a fifth of leg A, at any current} 870 -40 0 0 0.2 0.2 {layer=8}
T {comparator, one unit finger, the same
model bin as the replica; only its gate
touches the tap} 1570 -40 0 0 0.2 0.2 {layer=8}
T {20M reference, about 60 nA} 2270 -40 0 0 0.2 0.2 {layer=8}
T {reference diode, four fingers} 170 260 0 0 0.2 0.2 {layer=8}
T {comparator load, a quarter of the
reference: no release below 15 nA of
sense current} 870 260 0 0 0.2 0.2 {layer=8}
T {PMOS bias, a quarter of the reference} 1570 260 0 0 0.2 0.2 {layer=8}
T {PMOS bias diode} 2270 260 0 0 0.2 0.2 {layer=8}
T {gain stage load, two fingers} 170 560 0 0 0.2 0.2 {layer=8}
T {gain stage} 870 560 0 0 0.2 0.2 {layer=8}
T {trip inverter} 1570 560 0 0 0.2 0.2 {layer=8}
T {trip inverter} 2270 560 0 0 0.2 0.2 {layer=8}
T {kick charge current, one finger} 170 860 0 0 0.2 0.2 {layer=8}
T {charge switch} 870 860 0 0 0.2 0.2 {layer=8}
T {discharge switch} 1570 860 0 0 0.2 0.2 {layer=8}
T {kick discharge current, one finger} 2270 860 0 0 0.2 0.2 {layer=8}
T {0.8 pF; kick ramps at about 18 mV/us
either way, so the amplifier can take
over at release} 170 1160 0 0 0.2 0.2 {layer=8}
T {precharge level bias} 870 1160 0 0 0.2 0.2 {layer=8}
T {precharge level, two diodes} 1570 1160 0 0 0.2 0.2 {layer=8}
T {precharge level, two diodes} 2270 1160 0 0 0.2 0.2 {layer=8}
T {fast precharge, eight fingers} 170 1460 0 0 0.2 0.2 {layer=8}
T {precharge switch} 870 1460 0 0 0.2 0.2 {layer=8}
T {follower stops the precharge one Vgs up,
just below where MPD conducts} 1570 1460 0 0 0.2 0.2 {layer=8}
T {sinks 1.8 to 3.2 times what the
amplifier output can source} 2270 1460 0 0 0.2 0.2 {layer=8}
T {20k degeneration limits the pull-down} 170 1760 0 0 0.2 0.2 {layer=8}
N 20 30 20 50 {lab=rep}
N -40 0 -20 0 {lab=rep}
N 20 -50 20 -30 {lab=sense}
N 20 0 40 0 {lab=sense}
N 700 -50 700 -30 {lab=rep}
N 700 30 700 50 {lab=vss}
N 660 0 680 0 {lab=vss}
N 1420 30 1420 50 {lab=det}
N 1360 0 1380 0 {lab=tap_a}
N 1420 -50 1420 -30 {lab=sense}
N 1420 0 1440 0 {lab=sense}
N 2100 -50 2100 -30 {lab=vdd}
N 2100 30 2100 50 {lab=nb}
N 2060 0 2080 0 {lab=vss}
N 20 250 20 270 {lab=nb}
N -40 300 -20 300 {lab=nb}
N 20 330 20 350 {lab=vss}
N 20 300 40 300 {lab=vss}
N 720 250 720 270 {lab=det}
N 660 300 680 300 {lab=nb}
N 720 330 720 350 {lab=vss}
N 720 300 740 300 {lab=vss}
N 1420 250 1420 270 {lab=pu}
N 1360 300 1380 300 {lab=nb}
N 1420 330 1420 350 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N 2120 330 2120 350 {lab=pu}
N 2060 300 2080 300 {lab=pu}
N 2120 250 2120 270 {lab=vdd}
N 2120 300 2140 300 {lab=vdd}
N 20 630 20 650 {lab=nt}
N -40 600 -20 600 {lab=pu}
N 20 550 20 570 {lab=vdd}
N 20 600 40 600 {lab=vdd}
N 720 550 720 570 {lab=nt}
N 660 600 680 600 {lab=det}
N 720 630 720 650 {lab=vss}
N 720 600 740 600 {lab=vss}
N 1420 630 1420 650 {lab=tr}
N 1360 600 1380 600 {lab=nt}
N 1420 550 1420 570 {lab=vdd}
N 1420 600 1440 600 {lab=vdd}
N 2120 550 2120 570 {lab=tr}
N 2060 600 2080 600 {lab=nt}
N 2120 630 2120 650 {lab=vss}
N 2120 600 2140 600 {lab=vss}
N 20 930 20 950 {lab=up}
N -40 900 -20 900 {lab=pu}
N 20 850 20 870 {lab=vdd}
N 20 900 40 900 {lab=vdd}
N 720 930 720 950 {lab=kick}
N 660 900 680 900 {lab=tr}
N 720 850 720 870 {lab=up}
N 720 900 740 900 {lab=vdd}
N 1420 850 1420 870 {lab=kick}
N 1360 900 1380 900 {lab=tr}
N 1420 930 1420 950 {lab=dn}
N 1420 900 1440 900 {lab=vss}
N 2120 850 2120 870 {lab=dn}
N 2060 900 2080 900 {lab=nb}
N 2120 930 2120 950 {lab=vss}
N 2120 900 2140 900 {lab=vss}
N 0 1150 0 1170 {lab=kick}
N 0 1230 0 1250 {lab=vss}
N 720 1230 720 1250 {lab=nx}
N 660 1200 680 1200 {lab=pu}
N 720 1150 720 1170 {lab=vdd}
N 720 1200 740 1200 {lab=vdd}
N 1420 1150 1420 1170 {lab=nx}
N 1360 1200 1380 1200 {lab=nx}
N 1420 1230 1420 1250 {lab=nx1}
N 1420 1200 1440 1200 {lab=vss}
N 2120 1150 2120 1170 {lab=nx1}
N 2060 1200 2080 1200 {lab=nx1}
N 2120 1230 2120 1250 {lab=vss}
N 2120 1200 2140 1200 {lab=vss}
N 20 1530 20 1550 {lab=f0}
N -40 1500 -20 1500 {lab=pu}
N 20 1450 20 1470 {lab=vdd}
N 20 1500 40 1500 {lab=vdd}
N 720 1530 720 1550 {lab=f}
N 660 1500 680 1500 {lab=tr}
N 720 1450 720 1470 {lab=f0}
N 720 1500 740 1500 {lab=vdd}
N 1420 1450 1420 1470 {lab=f}
N 1360 1500 1380 1500 {lab=nx}
N 1420 1530 1420 1550 {lab=kick}
N 1420 1500 1440 1500 {lab=vss}
N 2120 1450 2120 1470 {lab=gate}
N 2060 1500 2080 1500 {lab=kick}
N 2120 1530 2120 1550 {lab=pds}
N 2120 1500 2140 1500 {lab=vss}
N 0 1750 0 1770 {lab=pds}
N 0 1830 0 1850 {lab=vss}
N -40 1800 -20 1800 {lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sense}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tap_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREP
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
C {lab_pin.sym} 20 50 3 0 {name=l1 sig_type=std_logic lab=rep}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 -50 1 0 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=sense}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RS
W=0.35
L=1937.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -50 1 0 {name=l5 sig_type=std_logic lab=rep}
C {lab_pin.sym} 700 50 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MCMP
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
C {lab_pin.sym} 1420 50 3 0 {name=l8 sig_type=std_logic lab=det}
C {lab_pin.sym} 1360 0 0 0 {name=l9 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 1420 -50 1 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1440 0 0 1 {name=l11 sig_type=std_logic lab=sense}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RB
W=0.35
L=21537
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -50 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 50 3 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB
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
C {lab_pin.sym} 20 250 1 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} -40 300 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 350 3 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNRA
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
C {lab_pin.sym} 720 250 1 0 {name=l19 sig_type=std_logic lab=det}
C {lab_pin.sym} 660 300 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 350 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNU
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
C {lab_pin.sym} 1420 250 1 0 {name=l23 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1360 300 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 350 3 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MPU0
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
C {lab_pin.sym} 2120 350 3 0 {name=l27 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2060 300 0 0 {name=l28 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2120 250 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPL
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
C {lab_pin.sym} 20 650 3 0 {name=l31 sig_type=std_logic lab=nt}
C {lab_pin.sym} -40 600 0 0 {name=l32 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 550 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 600 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MK2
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
C {lab_pin.sym} 720 550 1 0 {name=l35 sig_type=std_logic lab=nt}
C {lab_pin.sym} 660 600 0 0 {name=l36 sig_type=std_logic lab=det}
C {lab_pin.sym} 720 650 3 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MIP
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
C {lab_pin.sym} 1420 650 3 0 {name=l39 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1360 600 0 0 {name=l40 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1420 550 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MIN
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
C {lab_pin.sym} 2120 550 1 0 {name=l43 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2060 600 0 0 {name=l44 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2120 650 3 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 600 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPU1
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
C {lab_pin.sym} 20 950 3 0 {name=l47 sig_type=std_logic lab=up}
C {lab_pin.sym} -40 900 0 0 {name=l48 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 850 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 900 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MSU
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
C {lab_pin.sym} 720 950 3 0 {name=l51 sig_type=std_logic lab=kick}
C {lab_pin.sym} 660 900 0 0 {name=l52 sig_type=std_logic lab=tr}
C {lab_pin.sym} 720 850 1 0 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 740 900 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MSD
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
C {lab_pin.sym} 1420 850 1 0 {name=l55 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1360 900 0 0 {name=l56 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1420 950 3 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 900 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MNDN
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
C {lab_pin.sym} 2120 850 1 0 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2060 900 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 950 3 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 900 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CK
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 1150 1 0 {name=l63 sig_type=std_logic lab=kick}
C {lab_pin.sym} 0 1250 3 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MPX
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
C {lab_pin.sym} 720 1250 3 0 {name=l65 sig_type=std_logic lab=nx}
C {lab_pin.sym} 660 1200 0 0 {name=l66 sig_type=std_logic lab=pu}
C {lab_pin.sym} 720 1150 1 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MNX2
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
C {lab_pin.sym} 1420 1150 1 0 {name=l69 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1360 1200 0 0 {name=l70 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1420 1250 3 0 {name=l71 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 1440 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNX1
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
C {lab_pin.sym} 2120 1150 1 0 {name=l73 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 2060 1200 0 0 {name=l74 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 2120 1250 3 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPF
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
C {lab_pin.sym} 20 1550 3 0 {name=l77 sig_type=std_logic lab=f0}
C {lab_pin.sym} -40 1500 0 0 {name=l78 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 1450 1 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1500 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MSF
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
C {lab_pin.sym} 720 1550 3 0 {name=l81 sig_type=std_logic lab=f}
C {lab_pin.sym} 660 1500 0 0 {name=l82 sig_type=std_logic lab=tr}
C {lab_pin.sym} 720 1450 1 0 {name=l83 sig_type=std_logic lab=f0}
C {lab_pin.sym} 740 1500 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MSX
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
C {lab_pin.sym} 1420 1450 1 0 {name=l85 sig_type=std_logic lab=f}
C {lab_pin.sym} 1360 1500 0 0 {name=l86 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1420 1550 3 0 {name=l87 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1440 1500 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MPD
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
C {lab_pin.sym} 2120 1450 1 0 {name=l89 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2060 1500 0 0 {name=l90 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2120 1550 3 0 {name=l91 sig_type=std_logic lab=pds}
C {lab_pin.sym} 2140 1500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RPD
W=0.35
L=21.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1750 1 0 {name=l93 sig_type=std_logic lab=pds}
C {lab_pin.sym} 0 1850 3 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1800 0 0 {name=l95 sig_type=std_logic lab=vss}
