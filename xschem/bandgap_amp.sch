v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/typeout_schematics.py from tools/cells.py. Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}
T {diode for the 1 uA bias leg of the core} 170 -40 0 0 0.2 0.2 {layer=8}
T {4M with CF, a 5 kHz filter} 870 -40 0 0 0.2 0.2 {layer=8}
T {MOS capacitor; filters the second-stage
sink to break the local positive loop
through the bias leg} 1570 -40 0 0 0.2 0.2 {layer=8}
T {second half of the filter capacitor} 2270 -40 0 0 0.2 0.2 {layer=8}
T {0.5 uA into the PMOS bias diode} 170 260 0 0 0.2 0.2 {layer=8}
T {PMOS bias diode} 870 260 0 0 0.2 0.2 {layer=8}
T {tail 1.5 uA, lvt so it saturates at ss
1.62 V} 1570 260 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 2270 260 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 170 560 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 870 560 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 1570 560 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 2270 560 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 170 860 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 870 860 0 0 0.2 0.2 {layer=8}
T {pair, 1600 um2 a side: the lvt pfet has
10.9 mV um of Vt mismatch} 1570 860 0 0 0.2 0.2 {layer=8}
T {lvt keeps the pair drains low at ff 125
C} 2270 860 0 0 0.2 0.2 {layer=8}
T {150k degeneration cuts this mirror share
of the input offset by four} 170 1160 0 0 0.2 0.2 {layer=8}
T {lvt keeps the pair drains low at ff 125
C} 870 1160 0 0 0.2 0.2 {layer=8}
T {150k degeneration cuts this mirror share
of the input offset by four} 1570 1160 0 0 0.2 0.2 {layer=8}
T {lvt keeps the pair drains low at ff 125
C} 2270 1160 0 0 0.2 0.2 {layer=8}
T {150k degeneration cuts this mirror share
of the input offset by four} 170 1460 0 0 0.2 0.2 {layer=8}
T {lvt keeps the pair drains low at ff 125
C} 870 1460 0 0 0.2 0.2 {layer=8}
T {150k degeneration cuts this mirror share
of the input offset by four} 1570 1460 0 0 0.2 0.2 {layer=8}
T {two in series, L 40 in strong inversion,
for low gm/I and matching} 2270 1460 0 0 0.2 0.2 {layer=8}
T {lower half of the stack} 170 1760 0 0 0.2 0.2 {layer=8}
T {two in series, L 40 in strong inversion,
for low gm/I and matching} 870 1760 0 0 0.2 0.2 {layer=8}
T {lower half of the stack} 1570 1760 0 0 0.2 0.2 {layer=8}
T {vdd-referenced output stage holds the
mirror gate on vdd above the dominant
pole} 2270 1760 0 0 0.2 0.2 {layer=8}
T {lower half, 2.67 times the M8 stack} 170 2060 0 0 0.2 0.2 {layer=8}
T {2 uA sink, sets the second pole} 870 2060 0 0 0.2 0.2 {layer=8}
T {400k puts the zero near the core tap
poles} 1570 2060 0 0 0.2 0.2 {layer=8}
T {3.3 pF Miller capacitor, 55 kHz loop
crossing} 2270 2060 0 0 0.2 0.2 {layer=8}
N 20 -50 20 -30 {lab=bias}
N -40 0 -20 0 {lab=bias}
N 20 30 20 50 {lab=vss}
N 20 0 40 0 {lab=vss}
N 700 -50 700 -30 {lab=bias}
N 700 30 700 50 {lab=biasf}
N 660 0 680 0 {lab=vss}
N 1420 -50 1420 -30 {lab=vss}
N 1360 0 1380 0 {lab=biasf}
N 1420 30 1420 50 {lab=vss}
N 1420 0 1440 0 {lab=vss}
N 2120 -50 2120 -30 {lab=vss}
N 2060 0 2080 0 {lab=biasf}
N 2120 30 2120 50 {lab=vss}
N 2120 0 2140 0 {lab=vss}
N 20 250 20 270 {lab=pb}
N -40 300 -20 300 {lab=bias}
N 20 330 20 350 {lab=vss}
N 20 300 40 300 {lab=vss}
N 720 330 720 350 {lab=pb}
N 660 300 680 300 {lab=pb}
N 720 250 720 270 {lab=vdd}
N 720 300 740 300 {lab=vdd}
N 1420 330 1420 350 {lab=tail}
N 1360 300 1380 300 {lab=pb}
N 1420 250 1420 270 {lab=vdd}
N 1420 300 1440 300 {lab=vdd}
N 2120 330 2120 350 {lab=n1}
N 2060 300 2080 300 {lab=inn}
N 2120 250 2120 270 {lab=tail}
N 2120 300 2140 300 {lab=vdd}
N 20 630 20 650 {lab=n1}
N -40 600 -20 600 {lab=inn}
N 20 550 20 570 {lab=tail}
N 20 600 40 600 {lab=vdd}
N 720 630 720 650 {lab=n1}
N 660 600 680 600 {lab=inn}
N 720 550 720 570 {lab=tail}
N 720 600 740 600 {lab=vdd}
N 1420 630 1420 650 {lab=n1}
N 1360 600 1380 600 {lab=inn}
N 1420 550 1420 570 {lab=tail}
N 1420 600 1440 600 {lab=vdd}
N 2120 630 2120 650 {lab=n2}
N 2060 600 2080 600 {lab=inp}
N 2120 550 2120 570 {lab=tail}
N 2120 600 2140 600 {lab=vdd}
N 20 930 20 950 {lab=n2}
N -40 900 -20 900 {lab=inp}
N 20 850 20 870 {lab=tail}
N 20 900 40 900 {lab=vdd}
N 720 930 720 950 {lab=n2}
N 660 900 680 900 {lab=inp}
N 720 850 720 870 {lab=tail}
N 720 900 740 900 {lab=vdd}
N 1420 930 1420 950 {lab=n2}
N 1360 900 1380 900 {lab=inp}
N 1420 850 1420 870 {lab=tail}
N 1420 900 1440 900 {lab=vdd}
N 2120 850 2120 870 {lab=n1}
N 2060 900 2080 900 {lab=n1}
N 2120 930 2120 950 {lab=r3}
N 2120 900 2140 900 {lab=vss}
N 0 1150 0 1170 {lab=r3}
N 0 1230 0 1250 {lab=vss}
N -40 1200 -20 1200 {lab=vss}
N 720 1150 720 1170 {lab=n2}
N 660 1200 680 1200 {lab=n2}
N 720 1230 720 1250 {lab=r4}
N 720 1200 740 1200 {lab=vss}
N 1400 1150 1400 1170 {lab=r4}
N 1400 1230 1400 1250 {lab=vss}
N 1360 1200 1380 1200 {lab=vss}
N 2120 1150 2120 1170 {lab=y}
N 2060 1200 2080 1200 {lab=n1}
N 2120 1230 2120 1250 {lab=r6}
N 2120 1200 2140 1200 {lab=vss}
N 0 1450 0 1470 {lab=r6}
N 0 1530 0 1550 {lab=vss}
N -40 1500 -20 1500 {lab=vss}
N 720 1450 720 1470 {lab=n3}
N 660 1500 680 1500 {lab=n2}
N 720 1530 720 1550 {lab=r7}
N 720 1500 740 1500 {lab=vss}
N 1400 1450 1400 1470 {lab=r7}
N 1400 1530 1400 1550 {lab=vss}
N 1360 1500 1380 1500 {lab=vss}
N 2120 1530 2120 1550 {lab=m8}
N 2060 1500 2080 1500 {lab=n3}
N 2120 1450 2120 1470 {lab=vdd}
N 2120 1500 2140 1500 {lab=vdd}
N 20 1830 20 1850 {lab=n3}
N -40 1800 -20 1800 {lab=n3}
N 20 1750 20 1770 {lab=m8}
N 20 1800 40 1800 {lab=vdd}
N 720 1830 720 1850 {lab=m9}
N 660 1800 680 1800 {lab=n3}
N 720 1750 720 1770 {lab=vdd}
N 720 1800 740 1800 {lab=vdd}
N 1420 1830 1420 1850 {lab=y}
N 1360 1800 1380 1800 {lab=n3}
N 1420 1750 1420 1770 {lab=m9}
N 1420 1800 1440 1800 {lab=vdd}
N 2120 1830 2120 1850 {lab=m10}
N 2060 1800 2080 1800 {lab=y}
N 2120 1750 2120 1770 {lab=vdd}
N 2120 1800 2140 1800 {lab=vdd}
N 20 2130 20 2150 {lab=out}
N -40 2100 -20 2100 {lab=y}
N 20 2050 20 2070 {lab=m10}
N 20 2100 40 2100 {lab=vdd}
N 720 2050 720 2070 {lab=out}
N 660 2100 680 2100 {lab=biasf}
N 720 2130 720 2150 {lab=vss}
N 720 2100 740 2100 {lab=vss}
N 1400 2050 1400 2070 {lab=y}
N 1400 2130 1400 2150 {lab=cz}
N 1360 2100 1380 2100 {lab=vss}
N 2100 2050 2100 2070 {lab=cz}
N 2100 2130 2100 2150 {lab=out}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB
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
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RF
W=0.35
L=4307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -50 1 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 700 50 3 0 {name=l6 sig_type=std_logic lab=biasf}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MCF1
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
C {lab_pin.sym} 1420 -50 1 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 0 0 0 {name=l9 sig_type=std_logic lab=biasf}
C {lab_pin.sym} 1420 50 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MCF2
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
C {lab_pin.sym} 2120 -50 1 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l13 sig_type=std_logic lab=biasf}
C {lab_pin.sym} 2120 50 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNM
W=0.5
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
C {lab_pin.sym} 20 250 1 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} -40 300 0 0 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 350 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MPD
W=2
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
C {lab_pin.sym} 720 350 3 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 300 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 250 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MPT
W=6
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
C {lab_pin.sym} 1420 350 3 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1360 300 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 250 1 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=M1A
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
C {lab_pin.sym} 2120 350 3 0 {name=l28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2060 300 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2120 250 1 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M1B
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
C {lab_pin.sym} 20 650 3 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} -40 600 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 550 1 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 600 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M1C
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
C {lab_pin.sym} 720 650 3 0 {name=l36 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 600 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 550 1 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=M1D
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
C {lab_pin.sym} 1420 650 3 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 600 0 0 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 550 1 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 600 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M2A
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
C {lab_pin.sym} 2120 650 3 0 {name=l44 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2060 600 0 0 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 550 1 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 600 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M2B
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
C {lab_pin.sym} 20 950 3 0 {name=l48 sig_type=std_logic lab=n2}
C {lab_pin.sym} -40 900 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 850 1 0 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 900 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=M2C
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
C {lab_pin.sym} 720 950 3 0 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 660 900 0 0 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 850 1 0 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 900 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=M2D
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
C {lab_pin.sym} 1420 950 3 0 {name=l56 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1360 900 0 0 {name=l57 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 850 1 0 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 900 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=M3
W=8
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 850 1 0 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2060 900 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 950 3 0 {name=l62 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2140 900 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R3
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1150 1 0 {name=l64 sig_type=std_logic lab=r3}
C {lab_pin.sym} 0 1250 3 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M4
W=8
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 1150 1 0 {name=l67 sig_type=std_logic lab=n2}
C {lab_pin.sym} 660 1200 0 0 {name=l68 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 1250 3 0 {name=l69 sig_type=std_logic lab=r4}
C {lab_pin.sym} 740 1200 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=R4
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1150 1 0 {name=l71 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1400 1250 3 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 1200 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=M6
W=8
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 1150 1 0 {name=l74 sig_type=std_logic lab=y}
C {lab_pin.sym} 2060 1200 0 0 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 1250 3 0 {name=l76 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2140 1200 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R6
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1450 1 0 {name=l78 sig_type=std_logic lab=r6}
C {lab_pin.sym} 0 1550 3 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=M7
W=8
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 1450 1 0 {name=l81 sig_type=std_logic lab=n3}
C {lab_pin.sym} 660 1500 0 0 {name=l82 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 1550 3 0 {name=l83 sig_type=std_logic lab=r7}
C {lab_pin.sym} 740 1500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1500 0 0 {name=R7
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1450 1 0 {name=l85 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1400 1550 3 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 1500 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=M8T
W=4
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
C {lab_pin.sym} 2120 1550 3 0 {name=l88 sig_type=std_logic lab=m8}
C {lab_pin.sym} 2060 1500 0 0 {name=l89 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2120 1450 1 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1500 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M8B
W=4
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
C {lab_pin.sym} 20 1850 3 0 {name=l92 sig_type=std_logic lab=n3}
C {lab_pin.sym} -40 1800 0 0 {name=l93 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 1750 1 0 {name=l94 sig_type=std_logic lab=m8}
C {lab_pin.sym} 40 1800 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1800 0 0 {name=M9T
W=4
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
C {lab_pin.sym} 720 1850 3 0 {name=l96 sig_type=std_logic lab=m9}
C {lab_pin.sym} 660 1800 0 0 {name=l97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 720 1750 1 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=M9B
W=4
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
C {lab_pin.sym} 1420 1850 3 0 {name=l100 sig_type=std_logic lab=y}
C {lab_pin.sym} 1360 1800 0 0 {name=l101 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 1750 1 0 {name=l102 sig_type=std_logic lab=m9}
C {lab_pin.sym} 1440 1800 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=M10T
W=10.67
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
C {lab_pin.sym} 2120 1850 3 0 {name=l104 sig_type=std_logic lab=m10}
C {lab_pin.sym} 2060 1800 0 0 {name=l105 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 1750 1 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1800 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M10B
W=10.67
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
C {lab_pin.sym} 20 2150 3 0 {name=l108 sig_type=std_logic lab=out}
C {lab_pin.sym} -40 2100 0 0 {name=l109 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 2050 1 0 {name=l110 sig_type=std_logic lab=m10}
C {lab_pin.sym} 40 2100 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2100 0 0 {name=M11
W=2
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
C {lab_pin.sym} 720 2050 1 0 {name=l112 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 2100 0 0 {name=l113 sig_type=std_logic lab=biasf}
C {lab_pin.sym} 720 2150 3 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 2100 0 0 {name=RZ
W=1
L=1229.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2050 1 0 {name=l116 sig_type=std_logic lab=y}
C {lab_pin.sym} 1400 2150 3 0 {name=l117 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1360 2100 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2100 0 0 {name=CC
model=cap_mim_m3_1
W=40
L=40
MF=1
spiceprefix=X}
C {lab_pin.sym} 2100 2050 1 0 {name=l119 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2100 2150 3 0 {name=l120 sig_type=std_logic lab=out}
