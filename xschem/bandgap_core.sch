v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_core} -400 -770 0 0 0.6 0.6 {}
T {RDA1, RDA2: degeneration, 400 kohm a unit
in two strips. 0.2 V at 0.5 uA gives gm R
near 6. More starves the mirror at ss,
1.62 V and costs PSRR at code 31.} 330 -485 0 0 0.2 0.2 {layer=8}
T {MMA: four units of 0.5 uA, 400 um2 each.
With the degeneration the legs match to
about 0.1 % sigma.} 330 -270 0 0 0.2 0.2 {layer=8}
T {MCA: four cascode units of W/L 10,
one for each mirror unit. At ff, 1.62 V,
125 C the output leg's cascode then sits
in weak inversion with V_DSAT near 0.09 V
and still holds the mirror drain.} 330 -130 0 0 0.2 0.2 {layer=8}
T {Leg B: four units,
degeneration and cascode
as leg A.} 1630 -270 0 0 0.2 0.2 {layer=8}
T {Output leg: four units,
degeneration and cascode
as leg A.} 2980 -270 0 0 0.2 0.2 {layer=8}
T {Bias leg: two units, 1 uA
into the amplifier bias
diode. No cascode.} 3230 -70 0 0 0.2 0.2 {layer=8}
T {RDSE: 800 kohm in four strips,
the same 0.2 V at half a unit.} 3980 -410 0 0 0.2 0.2 {layer=8}
T {MMSE: half a unit, 0.25 uA for
the start-up sense.} 3980 -270 0 0 0.2 0.2 {layer=8}
T {MCSE: the sense leg is
cascoded too, so it starves
with legs A and B and never
trips the start-up alone.} 3980 -130 0 0 0.2 0.2 {layer=8}
T {RCR: 900 kohm in four strips.
Its 0.45 V leaves the mirror
units 0.25 V of V_SD at tt.} 4680 -410 0 0 0.2 0.2 {layer=8}
T {MCR: replica of a cascode unit
at its current density, so vcasc
follows vdd one for one.} 4680 -130 0 0 0.2 0.2 {layer=8}
T {MCS: 0.5 uA, mirrored from the
amplifier bias diode.} 4680 40 0 0 0.2 0.2 {layer=8}
T {R1A, each half: high_po 1.41 x 1050.6 um (243 kohm a
strip), five in series, three strings in parallel, 0.75
of the conductance. 1.41 um carries the same poly CD
shift per unit of conductance as the generic share, and
three strings give the area for matching.} 160 720 0 0 0.2 0.2 {layer=8}
T {Generic share 0.25: 1.46 x 883.2 um (30.3 kohm a
strip), forty in series. At this share 1.46 um nulls
the poly CD term. Each half matches to about 0.017 %
sigma, inside 0.02 %.} 620 720 0 0 0.2 0.2 {layer=8}
T {R1B, each half: high_po 1.41 x 1050.6 um (243 kohm a
strip), five in series, three strings in parallel, 0.75
of the conductance. 1.41 um carries the same poly CD
shift per unit of conductance as the generic share, and
three strings give the area for matching.} 1510 720 0 0 0.2 0.2 {layer=8}
T {Generic share 0.25: 1.46 x 883.2 um (30.3 kohm a
strip), forty in series. At this share 1.46 um nulls
the poly CD term. Each half matches to about 0.017 %
sigma, inside 0.02 %.} 1970 720 0 0 0.2 0.2 {layer=8}
T {R0: nine unit strips of 5.73 x 88.04 um (5.05 kohm)
in series, then R0F, seven in parallel, which sets
1.000 V at code 16 in finer steps than a strip. Trim
segment k is 16 / 2^k unit strips in parallel, 2^k
LSB of 316 ohm. R0, the trim and the string use one
strip, so the PTAT and CTAT gains are ratios of
neighbours.} 1450 880 0 0 0.2 0.2 {layer=8}
T {Q2: 128 units, each its own instance. The kit's Is
and xti mismatch turns each unit's V_BE over
temperature, a slope no trim at 27 C removes. 16:128
leaves the pnps 2.5 ppm/C sigma of output slope
against 9.5 at 1:8 and a budget of 4; 8:64 would
leave about 3.5. At 8 nA a unit dV_BE exceeds
V_T ln 8 by 0.86, 0.89, 1.05 mV at -40, 27, 125 C.} 1450 1110 0 0 0.2 0.2 {layer=8}
T {Q1: 16 units in common
centroid with Q2 and a ring
of dummies.} 150 1150 0 0 0.2 0.2 {layer=8}
T {RS: 95 unit strips set 1.000 V at the
leg current. out_0v6 is 57 units above
vss. 5.73 um is the widest fixed width,
so R_out carries the least poly CD
shift. 88.04 um sets the CTAT gain.} 2610 720 0 0 0.2 0.2 {layer=8}
N -400 -520 4350 -520 {lab=vdd}
N -400 -220 -300 -220 {lab=gate}
N 0 -520 0 -480 {lab=vdd}
N -40 -450 -20 -450 {lab=vss}
N -40 -350 -20 -350 {lab=vss}
N 0 -420 0 -400 {lab=rda[1:4] bus=true}
N 0 -400 0 -380 {lab=rda[1:4] bus=true}
N 0 -320 0 -285 {lab=da1,da2,da3,da4 bus=true}
N 0 -285 0 -250 {lab=da1,da2,da3,da4 bus=true}
N -60 -220 -40 -220 {lab=gate}
N 0 -220 100 -220 {lab=vdd}
N 0 -190 0 -160 {lab=ca}
N 0 -160 0 -130 {lab=ca}
N -60 -100 -40 -100 {lab=vcasc}
N 0 -100 100 -100 {lab=vdd}
N 1300 -520 1300 -480 {lab=vdd}
N 1260 -450 1280 -450 {lab=vss}
N 1260 -350 1280 -350 {lab=vss}
N 1300 -420 1300 -400 {lab=rdb[1:4] bus=true}
N 1300 -400 1300 -380 {lab=rdb[1:4] bus=true}
N 1300 -320 1300 -285 {lab=db1,db2,db3,db4 bus=true}
N 1300 -285 1300 -250 {lab=db1,db2,db3,db4 bus=true}
N 1240 -220 1260 -220 {lab=gate}
N 1300 -220 1400 -220 {lab=vdd}
N 1300 -190 1300 -160 {lab=cb}
N 1300 -160 1300 -130 {lab=cb}
N 1240 -100 1260 -100 {lab=vcasc}
N 1300 -100 1400 -100 {lab=vdd}
N 2650 -520 2650 -480 {lab=vdd}
N 2610 -450 2630 -450 {lab=vss}
N 2610 -350 2630 -350 {lab=vss}
N 2650 -420 2650 -400 {lab=rdo[1:4] bus=true}
N 2650 -400 2650 -380 {lab=rdo[1:4] bus=true}
N 2650 -320 2650 -285 {lab=do1,do2,do3,do4 bus=true}
N 2650 -285 2650 -250 {lab=do1,do2,do3,do4 bus=true}
N 2590 -220 2610 -220 {lab=gate}
N 2650 -220 2750 -220 {lab=vdd}
N 2650 -190 2650 -160 {lab=co}
N 2650 -160 2650 -130 {lab=co}
N 2590 -100 2610 -100 {lab=vcasc}
N 2650 -100 2750 -100 {lab=vdd}
N 3250 -520 3250 -480 {lab=vdd}
N 3210 -450 3230 -450 {lab=vss}
N 3210 -350 3230 -350 {lab=vss}
N 3250 -420 3250 -400 {lab=rdbi[1:2] bus=true}
N 3250 -400 3250 -380 {lab=rdbi[1:2] bus=true}
N 3250 -320 3250 -285 {lab=dbi1,dbi2 bus=true}
N 3250 -285 3250 -250 {lab=dbi1,dbi2 bus=true}
N 3190 -220 3210 -220 {lab=gate}
N 3250 -220 3350 -220 {lab=vdd}
N 3250 -190 3250 -130 {lab=bias}
N 3250 -130 3350 -130 {lab=bias}
N 3650 -420 3650 -380 {lab=vdd,rdse[1:3] bus=true}
N 3610 -350 3630 -350 {lab=vss}
N 3650 -320 3650 -300 {lab=rdse[1:3],dse bus=true}
N 3650 -270 3650 -250 {lab=dse}
N 3590 -220 3610 -220 {lab=gate}
N 3650 -220 3750 -220 {lab=vdd}
N 3650 -190 3650 -160 {lab=cse}
N 3650 -160 3650 -130 {lab=cse}
N 3590 -100 3610 -100 {lab=vcasc}
N 3650 -100 3750 -100 {lab=vdd}
N 3650 -70 3650 -10 {lab=sense}
N 3650 -10 3750 -10 {lab=sense}
N 4350 -420 4350 -380 {lab=vdd,rcr[1:3] bus=true}
N 4310 -350 4330 -350 {lab=vss}
N 4350 -320 4350 -300 {lab=rcr[1:3],rcr bus=true}
N 4350 -150 4350 -130 {lab=rcr}
N 4350 -100 4450 -100 {lab=vdd}
N 4350 -70 4350 30 {lab=vcasc}
N 4270 -100 4310 -100 {lab=vcasc}
N 4270 -100 4270 -50 {lab=vcasc}
N 4270 -50 4350 -50 {lab=vcasc}
N 4230 -100 4270 -100 {lab=vcasc}
N 4290 60 4310 60 {lab=bias}
N 4350 90 4350 110 {lab=vss}
N 4350 60 4450 60 {lab=vss}
N 0 -70 0 100 {lab=a}
N 0 100 0 1150 {lab=a}
N -60 1180 -40 1180 {lab=vss}
N 0 1210 0 1230 {lab=vss}
N 200 180 200 220 {lab=a,r1ath1[1:4] bus=true}
N 200 280 200 320 {lab=r1ath1[1:4],tap_a bus=true}
N 160 250 180 250 {lab=vss}
N 440 180 440 220 {lab=a,r1ath2[1:4] bus=true}
N 440 280 440 320 {lab=r1ath2[1:4],tap_a bus=true}
N 400 250 420 250 {lab=vss}
N 680 180 680 220 {lab=a,r1ath3[1:4] bus=true}
N 680 280 680 320 {lab=r1ath3[1:4],tap_a bus=true}
N 640 250 660 250 {lab=vss}
N 920 180 920 220 {lab=a,r1atg[1:39] bus=true}
N 920 280 920 320 {lab=r1atg[1:39],tap_a bus=true}
N 200 500 200 540 {lab=tap_a,r1abh1[1:4] bus=true}
N 200 600 200 640 {lab=r1abh1[1:4],vss bus=true}
N 160 570 180 570 {lab=vss}
N 440 500 440 540 {lab=tap_a,r1abh2[1:4] bus=true}
N 440 600 440 640 {lab=r1abh2[1:4],vss bus=true}
N 400 570 420 570 {lab=vss}
N 680 500 680 540 {lab=tap_a,r1abh3[1:4] bus=true}
N 680 600 680 640 {lab=r1abh3[1:4],vss bus=true}
N 640 570 660 570 {lab=vss}
N 920 500 920 540 {lab=tap_a,r1abg[1:39] bus=true}
N 920 600 920 640 {lab=r1abg[1:39],vss bus=true}
N 1300 -70 1300 80 {lab=b}
N 1300 130 1300 170 {lab=b,r0[1:8] bus=true}
N 1300 230 1300 270 {lab=r0[1:8],r0f bus=true}
N 1280 200 1300 200 {lab=vss}
N 1180 320 1300 320 {lab=s0}
N 1300 320 1300 360 {lab=s0}
N 1280 390 1300 390 {lab=vss}
N 1300 420 1300 460 {lab=s1}
N 1180 460 1300 460 {lab=s1}
N 1300 460 1300 500 {lab=s1}
N 1280 530 1300 530 {lab=vss}
N 1300 560 1300 600 {lab=s2}
N 1180 600 1300 600 {lab=s2}
N 1300 600 1300 640 {lab=s2}
N 1280 670 1300 670 {lab=vss}
N 1300 700 1300 740 {lab=s3}
N 1180 740 1300 740 {lab=s3}
N 1300 740 1300 780 {lab=s3}
N 1280 810 1300 810 {lab=vss}
N 1300 840 1300 880 {lab=s4}
N 1180 880 1300 880 {lab=s4}
N 1300 880 1300 920 {lab=s4}
N 1280 950 1300 950 {lab=vss}
N 1300 980 1300 1020 {lab=s5}
N 1180 1020 1300 1020 {lab=s5}
N 1300 1020 1300 1100 {lab=s5}
N 1240 1130 1260 1130 {lab=vss}
N 1300 1160 1300 1180 {lab=vss}
N 1550 180 1550 220 {lab=b,r1bth1[1:4] bus=true}
N 1550 280 1550 320 {lab=r1bth1[1:4],tap_b bus=true}
N 1510 250 1530 250 {lab=vss}
N 1790 180 1790 220 {lab=b,r1bth2[1:4] bus=true}
N 1790 280 1790 320 {lab=r1bth2[1:4],tap_b bus=true}
N 1750 250 1770 250 {lab=vss}
N 2030 180 2030 220 {lab=b,r1bth3[1:4] bus=true}
N 2030 280 2030 320 {lab=r1bth3[1:4],tap_b bus=true}
N 1990 250 2010 250 {lab=vss}
N 2270 180 2270 220 {lab=b,r1btg[1:39] bus=true}
N 2270 280 2270 320 {lab=r1btg[1:39],tap_b bus=true}
N 1550 500 1550 540 {lab=tap_b,r1bbh1[1:4] bus=true}
N 1550 600 1550 640 {lab=r1bbh1[1:4],vss bus=true}
N 1510 570 1530 570 {lab=vss}
N 1790 500 1790 540 {lab=tap_b,r1bbh2[1:4] bus=true}
N 1790 600 1790 640 {lab=r1bbh2[1:4],vss bus=true}
N 1750 570 1770 570 {lab=vss}
N 2030 500 2030 540 {lab=tap_b,r1bbh3[1:4] bus=true}
N 2030 600 2030 640 {lab=r1bbh3[1:4],vss bus=true}
N 1990 570 2010 570 {lab=vss}
N 2270 500 2270 540 {lab=tap_b,r1bbg[1:39] bus=true}
N 2270 600 2270 640 {lab=r1bbg[1:39],vss bus=true}
N 2650 -70 2650 80 {lab=out_1v0}
N 2650 80 2770 80 {lab=out_1v0}
N 2650 180 2650 220 {lab=out_1v0,o[94:58] bus=true}
N 2650 280 2650 320 {lab=o[94:58],out_0v6 bus=true}
N 2610 250 2630 250 {lab=vss}
N 2650 500 2650 540 {lab=out_0v6,o[56:1] bus=true}
N 2650 600 2650 640 {lab=o[56:1],vss bus=true}
N 2610 570 2630 570 {lab=vss}
C {iopin.sym} -400 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -440 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=gate}
C {iopin.sym} 980 410 0 0 {name=p4 lab=tap_a}
C {iopin.sym} 2330 410 0 0 {name=p5 lab=tap_b}
C {iopin.sym} 3350 -130 0 0 {name=p6 lab=bias}
C {iopin.sym} 3750 -10 0 0 {name=p7 lab=sense}
C {iopin.sym} 1180 320 0 1 {name=p8 lab=s0}
C {iopin.sym} 1180 460 0 1 {name=p9 lab=s1}
C {iopin.sym} 1180 600 0 1 {name=p10 lab=s2}
C {iopin.sym} 1180 740 0 1 {name=p11 lab=s3}
C {iopin.sym} 1180 880 0 1 {name=p12 lab=s4}
C {iopin.sym} 1180 1020 0 1 {name=p13 lab=s5}
C {iopin.sym} 2770 80 0 0 {name=p14 lab=out_1v0}
C {iopin.sym} 2810 410 0 0 {name=p15 lab=out_0v6}
C {lab_pin.sym} -300 -220 0 1 {name=l1 sig_type=std_logic lab=gate}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=RDA1[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -40 -450 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -350 0 0 {name=RDA2[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -40 -350 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -400 0 1 {name=l4 sig_type=std_logic lab=rda[1:4]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -220 0 0 {name=MMA[1:4]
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
C {lab_pin.sym} 0 -285 0 1 {name=l5 sig_type=std_logic lab=da1,da2,da3,da4}
C {lab_pin.sym} -60 -220 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 100 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -100 0 0 {name=MCA[1:4]
W=20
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
C {lab_pin.sym} 0 -160 0 1 {name=l8 sig_type=std_logic lab=ca}
C {lab_pin.sym} -60 -100 0 0 {name=l9 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 100 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1300 -450 0 0 {name=RDB1[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 -450 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -350 0 0 {name=RDB2[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 -350 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 1 {name=l13 sig_type=std_logic lab=rdb[1:4]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -220 0 0 {name=MMB[1:4]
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
C {lab_pin.sym} 1300 -285 0 1 {name=l14 sig_type=std_logic lab=db1,db2,db3,db4}
C {lab_pin.sym} 1240 -220 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1400 -220 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -100 0 0 {name=MCB[1:4]
W=20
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
C {lab_pin.sym} 1300 -160 0 1 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1240 -100 0 0 {name=l18 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1400 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2650 -450 0 0 {name=RDO1[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2610 -450 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2650 -350 0 0 {name=RDO2[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2610 -350 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 -400 0 1 {name=l22 sig_type=std_logic lab=rdo[1:4]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2630 -220 0 0 {name=MMO[1:4]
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
C {lab_pin.sym} 2650 -285 0 1 {name=l23 sig_type=std_logic lab=do1,do2,do3,do4}
C {lab_pin.sym} 2590 -220 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2750 -220 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2630 -100 0 0 {name=MCO[1:4]
W=20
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
C {lab_pin.sym} 2650 -160 0 1 {name=l26 sig_type=std_logic lab=co}
C {lab_pin.sym} 2590 -100 0 0 {name=l27 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 2750 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3250 -450 0 0 {name=RDBI1[1:2]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3210 -450 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3250 -350 0 0 {name=RDBI2[1:2]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3210 -350 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 -400 0 1 {name=l31 sig_type=std_logic lab=rdbi[1:2]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 -220 0 0 {name=MMBI[1:2]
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
C {lab_pin.sym} 3250 -285 0 1 {name=l32 sig_type=std_logic lab=dbi1,dbi2}
C {lab_pin.sym} 3190 -220 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3350 -220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3650 -350 0 0 {name=RDSE[1:4]
W=1.41
L=866.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3650 -420 0 1 {name=l35 sig_type=std_logic lab=vdd,rdse[1:3]}
C {lab_pin.sym} 3610 -350 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3630 -220 0 0 {name=MMSE
W=10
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
C {lab_pin.sym} 3650 -300 0 1 {name=l37 sig_type=std_logic lab=rdse[1:3],dse}
C {lab_pin.sym} 3650 -270 0 0 {name=l38 sig_type=std_logic lab=dse}
C {lab_pin.sym} 3590 -220 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3750 -220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3630 -100 0 0 {name=MCSE
W=10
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
C {lab_pin.sym} 3650 -160 0 1 {name=l41 sig_type=std_logic lab=cse}
C {lab_pin.sym} 3590 -100 0 0 {name=l42 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 3750 -100 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4350 -350 0 0 {name=RCR[1:4]
W=1.41
L=974.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4350 -420 0 1 {name=l44 sig_type=std_logic lab=vdd,rcr[1:3]}
C {lab_pin.sym} 4310 -350 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4330 -100 0 0 {name=MCR
W=20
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
C {lab_pin.sym} 4350 -300 0 1 {name=l46 sig_type=std_logic lab=rcr[1:3],rcr}
C {lab_pin.sym} 4350 -150 0 0 {name=l47 sig_type=std_logic lab=rcr}
C {lab_pin.sym} 4450 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4330 60 0 0 {name=MCS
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
C {lab_pin.sym} 4230 -100 0 0 {name=l49 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 4290 60 0 0 {name=l50 sig_type=std_logic lab=bias}
C {lab_pin.sym} 4350 110 3 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4450 60 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -20 1180 0 0 {name=Q1[15:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 0 100 0 0 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} -60 1180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1230 3 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R1ATH1[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 180 0 1 {name=l56 sig_type=std_logic lab=a,r1ath1[1:4]}
C {lab_pin.sym} 200 320 0 1 {name=l57 sig_type=std_logic lab=r1ath1[1:4],tap_a}
C {lab_pin.sym} 160 250 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 250 0 0 {name=R1ATH2[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 180 0 1 {name=l59 sig_type=std_logic lab=a,r1ath2[1:4]}
C {lab_pin.sym} 440 320 0 1 {name=l60 sig_type=std_logic lab=r1ath2[1:4],tap_a}
C {lab_pin.sym} 400 250 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 250 0 0 {name=R1ATH3[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 180 0 1 {name=l62 sig_type=std_logic lab=a,r1ath3[1:4]}
C {lab_pin.sym} 680 320 0 1 {name=l63 sig_type=std_logic lab=r1ath3[1:4],tap_a}
C {lab_pin.sym} 640 250 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 920 250 0 0 {name=R1ATG[1:40]
W=1.46
L=883.2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 180 0 1 {name=l65 sig_type=std_logic lab=a,r1atg[1:39]}
C {lab_pin.sym} 920 320 0 1 {name=l66 sig_type=std_logic lab=r1atg[1:39],tap_a}
C {sky130_fd_pr/res_high_po.sym} 200 570 0 0 {name=R1ABH1[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 500 0 1 {name=l67 sig_type=std_logic lab=tap_a,r1abh1[1:4]}
C {lab_pin.sym} 200 640 0 1 {name=l68 sig_type=std_logic lab=r1abh1[1:4],vss}
C {lab_pin.sym} 160 570 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 570 0 0 {name=R1ABH2[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 500 0 1 {name=l70 sig_type=std_logic lab=tap_a,r1abh2[1:4]}
C {lab_pin.sym} 440 640 0 1 {name=l71 sig_type=std_logic lab=r1abh2[1:4],vss}
C {lab_pin.sym} 400 570 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 570 0 0 {name=R1ABH3[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 500 0 1 {name=l73 sig_type=std_logic lab=tap_a,r1abh3[1:4]}
C {lab_pin.sym} 680 640 0 1 {name=l74 sig_type=std_logic lab=r1abh3[1:4],vss}
C {lab_pin.sym} 640 570 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 920 570 0 0 {name=R1ABG[1:40]
W=1.46
L=883.2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 500 0 1 {name=l76 sig_type=std_logic lab=tap_a,r1abg[1:39]}
C {lab_pin.sym} 920 640 0 1 {name=l77 sig_type=std_logic lab=r1abg[1:39],vss}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R0[1:9]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 130 0 1 {name=l78 sig_type=std_logic lab=b,r0[1:8]}
C {lab_pin.sym} 1300 270 0 1 {name=l79 sig_type=std_logic lab=r0[1:8],r0f}
C {lab_pin.sym} 1300 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 80 0 0 {name=l81 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_high_po.sym} 1150 200 0 0 {name=R0F[1:7]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1150 170 0 1 {name=l200 sig_type=std_logic lab=r0f}
C {lab_pin.sym} 1150 230 0 1 {name=l201 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1130 200 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 390 0 0 {name=RT0[1:16]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 390 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 530 0 0 {name=RT1[1:8]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 530 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 670 0 0 {name=RT2[1:4]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 670 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 810 0 0 {name=RT3[1:2]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 810 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 950 0 0 {name=RT4
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 950 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1280 1130 0 0 {name=Q2[127:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 1130 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1180 3 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 250 0 0 {name=R1BTH1[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 180 0 1 {name=l89 sig_type=std_logic lab=b,r1bth1[1:4]}
C {lab_pin.sym} 1550 320 0 1 {name=l90 sig_type=std_logic lab=r1bth1[1:4],tap_b}
C {lab_pin.sym} 1510 250 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1790 250 0 0 {name=R1BTH2[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1790 180 0 1 {name=l92 sig_type=std_logic lab=b,r1bth2[1:4]}
C {lab_pin.sym} 1790 320 0 1 {name=l93 sig_type=std_logic lab=r1bth2[1:4],tap_b}
C {lab_pin.sym} 1750 250 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2030 250 0 0 {name=R1BTH3[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2030 180 0 1 {name=l95 sig_type=std_logic lab=b,r1bth3[1:4]}
C {lab_pin.sym} 2030 320 0 1 {name=l96 sig_type=std_logic lab=r1bth3[1:4],tap_b}
C {lab_pin.sym} 1990 250 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 2270 250 0 0 {name=R1BTG[1:40]
W=1.46
L=883.2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2270 180 0 1 {name=l98 sig_type=std_logic lab=b,r1btg[1:39]}
C {lab_pin.sym} 2270 320 0 1 {name=l99 sig_type=std_logic lab=r1btg[1:39],tap_b}
C {sky130_fd_pr/res_high_po.sym} 1550 570 0 0 {name=R1BBH1[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 500 0 1 {name=l100 sig_type=std_logic lab=tap_b,r1bbh1[1:4]}
C {lab_pin.sym} 1550 640 0 1 {name=l101 sig_type=std_logic lab=r1bbh1[1:4],vss}
C {lab_pin.sym} 1510 570 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1790 570 0 0 {name=R1BBH2[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1790 500 0 1 {name=l103 sig_type=std_logic lab=tap_b,r1bbh2[1:4]}
C {lab_pin.sym} 1790 640 0 1 {name=l104 sig_type=std_logic lab=r1bbh2[1:4],vss}
C {lab_pin.sym} 1750 570 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2030 570 0 0 {name=R1BBH3[1:5]
W=1.41
L=1050.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2030 500 0 1 {name=l106 sig_type=std_logic lab=tap_b,r1bbh3[1:4]}
C {lab_pin.sym} 2030 640 0 1 {name=l107 sig_type=std_logic lab=r1bbh3[1:4],vss}
C {lab_pin.sym} 1990 570 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 2270 570 0 0 {name=R1BBG[1:40]
W=1.46
L=883.2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2270 500 0 1 {name=l109 sig_type=std_logic lab=tap_b,r1bbg[1:39]}
C {lab_pin.sym} 2270 640 0 1 {name=l110 sig_type=std_logic lab=r1bbg[1:39],vss}
C {sky130_fd_pr/res_high_po.sym} 2650 250 0 0 {name=RS[95:58]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2650 180 0 1 {name=l111 sig_type=std_logic lab=out_1v0,o[94:58]}
C {lab_pin.sym} 2650 320 0 1 {name=l112 sig_type=std_logic lab=o[94:58],out_0v6}
C {lab_pin.sym} 2610 250 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2650 570 0 0 {name=RS[57:1]
W=5.73
L=88.04
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2650 500 0 1 {name=l114 sig_type=std_logic lab=out_0v6,o[56:1]}
C {lab_pin.sym} 2650 640 0 1 {name=l115 sig_type=std_logic lab=o[56:1],vss}
C {lab_pin.sym} 2610 570 0 0 {name=l116 sig_type=std_logic lab=vss}
