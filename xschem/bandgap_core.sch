v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/typeout_schematics.py from tools/cells.py. Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 170 -40 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 870 -40 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 1570 -40 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 2270 -40 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 170 260 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 870 260 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 1570 260 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 2270 260 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 170 560 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 870 560 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 1570 560 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 2270 560 0 0 0.2 0.2 {layer=8}
T {150k degeneration, 0.15 V at 1 uA, for
0.5 % leg matching} 170 860 0 0 0.2 0.2 {layer=8}
T {unit 1 uA, W/L 1 keeps Vov near 0.16 V
so it saturates at ss 1.62 V; 64 um2 for
matching} 870 860 0 0 0.2 0.2 {layer=8}
T {600k, same 0.15 V drop at a quarter unit} 1570 860 0 0 0.2 0.2 {layer=8}
T {quarter unit, 0.25 uA for the start-up
sense} 2270 860 0 0 0.2 0.2 {layer=8}
T {cascode, W/L 4 leaves 0.1 V Vov; gives
the output leg r_out for PSRR and drift} 170 1160 0 0 0.2 0.2 {layer=8}
T {cascode, W/L 4 leaves 0.1 V Vov; gives
the output leg r_out for PSRR and drift} 870 1160 0 0 0.2 0.2 {layer=8}
T {cascode, W/L 4 leaves 0.1 V Vov; gives
the output leg r_out for PSRR and drift} 1570 1160 0 0 0.2 0.2 {layer=8}
T {sense leg cascoded too, so it starves
with legs A and B and never trips the
start-up alone} 2270 1160 0 0 0.2 0.2 {layer=8}
T {native follower: vcasc follows the
mirror gate without loading it} 170 1460 0 0 0.2 0.2 {layer=8}
T {400k adds 0.2 V of shift, mirror Vsd 0.3
V at ss -40 C} 870 1460 0 0 0.2 0.2 {layer=8}
T {0.5 uA follower current mirrored from
the amplifier bias diode} 1570 1460 0 0 0.2 0.2 {layer=8}
T {10M keeps the follower biased before the
bias leg conducts} 2270 1460 0 0 0.2 0.2 {layer=8}
T {one unit} 170 1760 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 870 1760 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 1570 1760 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 2270 1760 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 170 2060 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 870 2060 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 1570 2060 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 2270 2060 0 0 0.2 0.2 {layer=8}
T {one of eight units, each its own
instance for mismatch} 170 2360 0 0 0.2 0.2 {layer=8}
T {high_po share 0.6 of the half
conductance} 870 2360 0 0 0.2 0.2 {layer=8}
T {generic share f near 0.4 of the half
conductance (777k); 2 um halves the poly
CD term} 1570 2360 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 2270 2360 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 170 2660 0 0 0.2 0.2 {layer=8}
T {high_po share 0.6 of the half
conductance} 870 2660 0 0 0.2 0.2 {layer=8}
T {generic share f near 0.4 of the half
conductance (777k); 2 um halves the poly
CD term} 1570 2660 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 2270 2660 0 0 0.2 0.2 {layer=8}
T {high_po share 0.6 of the half
conductance} 170 2960 0 0 0.2 0.2 {layer=8}
T {generic share f near 0.4 of the half
conductance (777k); 2 um halves the poly
CD term} 870 2960 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 1570 2960 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 2270 2960 0 0 0.2 0.2 {layer=8}
T {high_po share 0.6 of the half
conductance} 170 3260 0 0 0.2 0.2 {layer=8}
T {generic share f near 0.4 of the half
conductance (777k); 2 um halves the poly
CD term} 870 3260 0 0 0.2 0.2 {layer=8}
T {estimated substrate load of half the
generic strip} 1570 3260 0 0 0.2 0.2 {layer=8}
T {51.0k fixed part of R0; with the default
code 10001 it sets the PTAT share for a
flat typical curve} 2270 3260 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 1 in
segment 0} 170 3560 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 2 in
segment 1} 870 3560 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 2 in
segment 1} 1570 3560 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 4 in
segment 2} 2270 3560 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 4 in
segment 2} 170 3860 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 4 in
segment 2} 870 3860 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 4 in
segment 2} 1570 3860 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 2270 3860 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 170 4160 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 870 4160 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 1570 4160 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 2270 4160 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 170 4460 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 870 4460 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 8 in
segment 3} 1570 4460 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 2270 4460 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 170 4760 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 870 4760 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 1570 4760 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 2270 4760 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 170 5060 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 870 5060 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 1570 5060 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 2270 5060 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 170 5360 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 870 5360 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 1570 5360 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 2270 5360 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 170 5660 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 870 5660 0 0 0.2 0.2 {layer=8}
T {LSB unit, 438 ohm with its head, 16 in
segment 4} 1570 5660 0 0 0.2 0.2 {layer=8}
T {96.4k unit; five set 1.000 V at the 2.07
uA leg current, tap three units up} 2270 5660 0 0 0.2 0.2 {layer=8}
T {96.4k unit; five set 1.000 V at the 2.07
uA leg current, tap three units up} 170 5960 0 0 0.2 0.2 {layer=8}
T {96.4k unit; five set 1.000 V at the 2.07
uA leg current, tap three units up} 870 5960 0 0 0.2 0.2 {layer=8}
T {96.4k unit; five set 1.000 V at the 2.07
uA leg current, tap three units up} 1570 5960 0 0 0.2 0.2 {layer=8}
T {96.4k unit; five set 1.000 V at the 2.07
uA leg current, tap three units up} 2270 5960 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 50 fF} 170 6260 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 870 6260 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 1570 6260 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 2270 6260 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 170 6560 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 870 6560 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 30 fF} 1570 6560 0 0 0.2 0.2 {layer=8}
T {estimated wire load, 20 fF} 2270 6560 0 0 0.2 0.2 {layer=8}
N 0 -50 0 -30 {lab=vdd}
N 0 30 0 50 {lab=da1}
N -40 0 -20 0 {lab=vss}
N 720 30 720 50 {lab=ca}
N 660 0 680 0 {lab=gate}
N 720 -50 720 -30 {lab=da1}
N 720 0 740 0 {lab=vdd}
N 1400 -50 1400 -30 {lab=vdd}
N 1400 30 1400 50 {lab=da2}
N 1360 0 1380 0 {lab=vss}
N 2120 30 2120 50 {lab=ca}
N 2060 0 2080 0 {lab=gate}
N 2120 -50 2120 -30 {lab=da2}
N 2120 0 2140 0 {lab=vdd}
N 0 250 0 270 {lab=vdd}
N 0 330 0 350 {lab=db1}
N -40 300 -20 300 {lab=vss}
N 720 330 720 350 {lab=cb}
N 660 300 680 300 {lab=gate}
N 720 250 720 270 {lab=db1}
N 720 300 740 300 {lab=vdd}
N 1400 250 1400 270 {lab=vdd}
N 1400 330 1400 350 {lab=db2}
N 1360 300 1380 300 {lab=vss}
N 2120 330 2120 350 {lab=cb}
N 2060 300 2080 300 {lab=gate}
N 2120 250 2120 270 {lab=db2}
N 2120 300 2140 300 {lab=vdd}
N 0 550 0 570 {lab=vdd}
N 0 630 0 650 {lab=do1}
N -40 600 -20 600 {lab=vss}
N 720 630 720 650 {lab=co}
N 660 600 680 600 {lab=gate}
N 720 550 720 570 {lab=do1}
N 720 600 740 600 {lab=vdd}
N 1400 550 1400 570 {lab=vdd}
N 1400 630 1400 650 {lab=do2}
N 1360 600 1380 600 {lab=vss}
N 2120 630 2120 650 {lab=co}
N 2060 600 2080 600 {lab=gate}
N 2120 550 2120 570 {lab=do2}
N 2120 600 2140 600 {lab=vdd}
N 0 850 0 870 {lab=vdd}
N 0 930 0 950 {lab=dbi}
N -40 900 -20 900 {lab=vss}
N 720 930 720 950 {lab=bias}
N 660 900 680 900 {lab=gate}
N 720 850 720 870 {lab=dbi}
N 720 900 740 900 {lab=vdd}
N 1400 850 1400 870 {lab=vdd}
N 1400 930 1400 950 {lab=dse}
N 1360 900 1380 900 {lab=vss}
N 2120 930 2120 950 {lab=cse}
N 2060 900 2080 900 {lab=gate}
N 2120 850 2120 870 {lab=dse}
N 2120 900 2140 900 {lab=vdd}
N 20 1230 20 1250 {lab=a}
N -40 1200 -20 1200 {lab=vcasc}
N 20 1150 20 1170 {lab=ca}
N 20 1200 40 1200 {lab=vdd}
N 720 1230 720 1250 {lab=b}
N 660 1200 680 1200 {lab=vcasc}
N 720 1150 720 1170 {lab=cb}
N 720 1200 740 1200 {lab=vdd}
N 1420 1230 1420 1250 {lab=out_1v0}
N 1360 1200 1380 1200 {lab=vcasc}
N 1420 1150 1420 1170 {lab=co}
N 1420 1200 1440 1200 {lab=vdd}
N 2120 1230 2120 1250 {lab=sense}
N 2060 1200 2080 1200 {lab=vcasc}
N 2120 1150 2120 1170 {lab=cse}
N 2120 1200 2140 1200 {lab=vdd}
N 20 1450 20 1470 {lab=vdd}
N -40 1500 -20 1500 {lab=gate}
N 20 1530 20 1550 {lab=fs}
N 20 1500 40 1500 {lab=vss}
N 700 1450 700 1470 {lab=fs}
N 700 1530 700 1550 {lab=vcasc}
N 660 1500 680 1500 {lab=vss}
N 1420 1450 1420 1470 {lab=vcasc}
N 1360 1500 1380 1500 {lab=bias}
N 1420 1530 1420 1550 {lab=vss}
N 1420 1500 1440 1500 {lab=vss}
N 2100 1450 2100 1470 {lab=vcasc}
N 2100 1530 2100 1550 {lab=vss}
N 2060 1500 2080 1500 {lab=vss}
N 20 1750 20 1770 {lab=a}
N -40 1800 -20 1800 {lab=vss}
N 20 1830 20 1850 {lab=vss}
N 720 1750 720 1770 {lab=s5}
N 660 1800 680 1800 {lab=vss}
N 720 1830 720 1850 {lab=vss}
N 1420 1750 1420 1770 {lab=s5}
N 1360 1800 1380 1800 {lab=vss}
N 1420 1830 1420 1850 {lab=vss}
N 2120 1750 2120 1770 {lab=s5}
N 2060 1800 2080 1800 {lab=vss}
N 2120 1830 2120 1850 {lab=vss}
N 20 2050 20 2070 {lab=s5}
N -40 2100 -20 2100 {lab=vss}
N 20 2130 20 2150 {lab=vss}
N 720 2050 720 2070 {lab=s5}
N 660 2100 680 2100 {lab=vss}
N 720 2130 720 2150 {lab=vss}
N 1420 2050 1420 2070 {lab=s5}
N 1360 2100 1380 2100 {lab=vss}
N 1420 2130 1420 2150 {lab=vss}
N 2120 2050 2120 2070 {lab=s5}
N 2060 2100 2080 2100 {lab=vss}
N 2120 2130 2120 2150 {lab=vss}
N 20 2350 20 2370 {lab=s5}
N -40 2400 -20 2400 {lab=vss}
N 20 2430 20 2450 {lab=vss}
N 700 2350 700 2370 {lab=a}
N 700 2430 700 2450 {lab=tap_a}
N 660 2400 680 2400 {lab=vss}
N 1400 2350 1400 2370 {lab=a}
N 1400 2430 1400 2450 {lab=tap_a}
N 2100 2350 2100 2370 {lab=a}
N 2100 2430 2100 2450 {lab=vss}
N 0 2650 0 2670 {lab=tap_a}
N 0 2730 0 2750 {lab=vss}
N 700 2650 700 2670 {lab=tap_a}
N 700 2730 700 2750 {lab=vss}
N 660 2700 680 2700 {lab=vss}
N 1400 2650 1400 2670 {lab=tap_a}
N 1400 2730 1400 2750 {lab=vss}
N 2100 2650 2100 2670 {lab=tap_a}
N 2100 2730 2100 2750 {lab=vss}
N 0 2950 0 2970 {lab=b}
N 0 3030 0 3050 {lab=tap_b}
N -40 3000 -20 3000 {lab=vss}
N 700 2950 700 2970 {lab=b}
N 700 3030 700 3050 {lab=tap_b}
N 1400 2950 1400 2970 {lab=b}
N 1400 3030 1400 3050 {lab=vss}
N 2100 2950 2100 2970 {lab=tap_b}
N 2100 3030 2100 3050 {lab=vss}
N 0 3250 0 3270 {lab=tap_b}
N 0 3330 0 3350 {lab=vss}
N -40 3300 -20 3300 {lab=vss}
N 700 3250 700 3270 {lab=tap_b}
N 700 3330 700 3350 {lab=vss}
N 1400 3250 1400 3270 {lab=tap_b}
N 1400 3330 1400 3350 {lab=vss}
N 2100 3250 2100 3270 {lab=b}
N 2100 3330 2100 3350 {lab=s0}
N 2060 3300 2080 3300 {lab=vss}
N 0 3550 0 3570 {lab=s0}
N 0 3630 0 3650 {lab=s1}
N -40 3600 -20 3600 {lab=vss}
N 700 3550 700 3570 {lab=s1}
N 700 3630 700 3650 {lab=t1_1}
N 660 3600 680 3600 {lab=vss}
N 1400 3550 1400 3570 {lab=t1_1}
N 1400 3630 1400 3650 {lab=s2}
N 1360 3600 1380 3600 {lab=vss}
N 2100 3550 2100 3570 {lab=s2}
N 2100 3630 2100 3650 {lab=t2_1}
N 2060 3600 2080 3600 {lab=vss}
N 0 3850 0 3870 {lab=t2_1}
N 0 3930 0 3950 {lab=t2_2}
N -40 3900 -20 3900 {lab=vss}
N 700 3850 700 3870 {lab=t2_2}
N 700 3930 700 3950 {lab=t2_3}
N 660 3900 680 3900 {lab=vss}
N 1400 3850 1400 3870 {lab=t2_3}
N 1400 3930 1400 3950 {lab=s3}
N 1360 3900 1380 3900 {lab=vss}
N 2100 3850 2100 3870 {lab=s3}
N 2100 3930 2100 3950 {lab=t3_1}
N 2060 3900 2080 3900 {lab=vss}
N 0 4150 0 4170 {lab=t3_1}
N 0 4230 0 4250 {lab=t3_2}
N -40 4200 -20 4200 {lab=vss}
N 700 4150 700 4170 {lab=t3_2}
N 700 4230 700 4250 {lab=t3_3}
N 660 4200 680 4200 {lab=vss}
N 1400 4150 1400 4170 {lab=t3_3}
N 1400 4230 1400 4250 {lab=t3_4}
N 1360 4200 1380 4200 {lab=vss}
N 2100 4150 2100 4170 {lab=t3_4}
N 2100 4230 2100 4250 {lab=t3_5}
N 2060 4200 2080 4200 {lab=vss}
N 0 4450 0 4470 {lab=t3_5}
N 0 4530 0 4550 {lab=t3_6}
N -40 4500 -20 4500 {lab=vss}
N 700 4450 700 4470 {lab=t3_6}
N 700 4530 700 4550 {lab=t3_7}
N 660 4500 680 4500 {lab=vss}
N 1400 4450 1400 4470 {lab=t3_7}
N 1400 4530 1400 4550 {lab=s4}
N 1360 4500 1380 4500 {lab=vss}
N 2100 4450 2100 4470 {lab=s4}
N 2100 4530 2100 4550 {lab=t4_1}
N 2060 4500 2080 4500 {lab=vss}
N 0 4750 0 4770 {lab=t4_1}
N 0 4830 0 4850 {lab=t4_2}
N -40 4800 -20 4800 {lab=vss}
N 700 4750 700 4770 {lab=t4_2}
N 700 4830 700 4850 {lab=t4_3}
N 660 4800 680 4800 {lab=vss}
N 1400 4750 1400 4770 {lab=t4_3}
N 1400 4830 1400 4850 {lab=t4_4}
N 1360 4800 1380 4800 {lab=vss}
N 2100 4750 2100 4770 {lab=t4_4}
N 2100 4830 2100 4850 {lab=t4_5}
N 2060 4800 2080 4800 {lab=vss}
N 0 5050 0 5070 {lab=t4_5}
N 0 5130 0 5150 {lab=t4_6}
N -40 5100 -20 5100 {lab=vss}
N 700 5050 700 5070 {lab=t4_6}
N 700 5130 700 5150 {lab=t4_7}
N 660 5100 680 5100 {lab=vss}
N 1400 5050 1400 5070 {lab=t4_7}
N 1400 5130 1400 5150 {lab=t4_8}
N 1360 5100 1380 5100 {lab=vss}
N 2100 5050 2100 5070 {lab=t4_8}
N 2100 5130 2100 5150 {lab=t4_9}
N 2060 5100 2080 5100 {lab=vss}
N 0 5350 0 5370 {lab=t4_9}
N 0 5430 0 5450 {lab=t4_10}
N -40 5400 -20 5400 {lab=vss}
N 700 5350 700 5370 {lab=t4_10}
N 700 5430 700 5450 {lab=t4_11}
N 660 5400 680 5400 {lab=vss}
N 1400 5350 1400 5370 {lab=t4_11}
N 1400 5430 1400 5450 {lab=t4_12}
N 1360 5400 1380 5400 {lab=vss}
N 2100 5350 2100 5370 {lab=t4_12}
N 2100 5430 2100 5450 {lab=t4_13}
N 2060 5400 2080 5400 {lab=vss}
N 0 5650 0 5670 {lab=t4_13}
N 0 5730 0 5750 {lab=t4_14}
N -40 5700 -20 5700 {lab=vss}
N 700 5650 700 5670 {lab=t4_14}
N 700 5730 700 5750 {lab=t4_15}
N 660 5700 680 5700 {lab=vss}
N 1400 5650 1400 5670 {lab=t4_15}
N 1400 5730 1400 5750 {lab=s5}
N 1360 5700 1380 5700 {lab=vss}
N 2100 5650 2100 5670 {lab=out_1v0}
N 2100 5730 2100 5750 {lab=o1}
N 2060 5700 2080 5700 {lab=vss}
N 0 5950 0 5970 {lab=o1}
N 0 6030 0 6050 {lab=out_0v6}
N -40 6000 -20 6000 {lab=vss}
N 700 5950 700 5970 {lab=out_0v6}
N 700 6030 700 6050 {lab=o3}
N 660 6000 680 6000 {lab=vss}
N 1400 5950 1400 5970 {lab=o3}
N 1400 6030 1400 6050 {lab=o4}
N 1360 6000 1380 6000 {lab=vss}
N 2100 5950 2100 5970 {lab=o4}
N 2100 6030 2100 6050 {lab=vss}
N 2060 6000 2080 6000 {lab=vss}
N 0 6250 0 6270 {lab=gate}
N 0 6330 0 6350 {lab=vss}
N 700 6250 700 6270 {lab=vcasc}
N 700 6330 700 6350 {lab=vss}
N 1400 6250 1400 6270 {lab=a}
N 1400 6330 1400 6350 {lab=vss}
N 2100 6250 2100 6270 {lab=b}
N 2100 6330 2100 6350 {lab=vss}
N 0 6550 0 6570 {lab=tap_a}
N 0 6630 0 6650 {lab=vss}
N 700 6550 700 6570 {lab=tap_b}
N 700 6630 700 6650 {lab=vss}
N 1400 6550 1400 6570 {lab=out_1v0}
N 1400 6630 1400 6650 {lab=vss}
N 2100 6550 2100 6570 {lab=out_0v6}
N 2100 6630 2100 6650 {lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tap_a}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tap_b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=sense}
C {iopin.sym} -400 280 0 0 {name=p8 lab=s0}
C {iopin.sym} -400 320 0 0 {name=p9 lab=s1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=s2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=s3}
C {iopin.sym} -400 440 0 0 {name=p12 lab=s4}
C {iopin.sym} -400 480 0 0 {name=p13 lab=s5}
C {iopin.sym} -400 520 0 0 {name=p14 lab=out_1v0}
C {iopin.sym} -400 560 0 0 {name=p15 lab=out_0v6}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDA1
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -50 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 50 3 0 {name=l2 sig_type=std_logic lab=da1}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MMA1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 50 3 0 {name=l4 sig_type=std_logic lab=ca}
C {lab_pin.sym} 660 0 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -50 1 0 {name=l6 sig_type=std_logic lab=da1}
C {lab_pin.sym} 740 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RDA2
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -50 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 50 3 0 {name=l9 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1360 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MMA2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 50 3 0 {name=l11 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2060 0 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 -50 1 0 {name=l13 sig_type=std_logic lab=da2}
C {lab_pin.sym} 2140 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RDB1
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 250 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 350 3 0 {name=l16 sig_type=std_logic lab=db1}
C {lab_pin.sym} -40 300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MMB1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 350 3 0 {name=l18 sig_type=std_logic lab=cb}
C {lab_pin.sym} 660 300 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 250 1 0 {name=l20 sig_type=std_logic lab=db1}
C {lab_pin.sym} 740 300 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=RDB2
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 250 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 350 3 0 {name=l23 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1360 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MMB2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 350 3 0 {name=l25 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2060 300 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 250 1 0 {name=l27 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2140 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RDO1
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 550 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 650 3 0 {name=l30 sig_type=std_logic lab=do1}
C {lab_pin.sym} -40 600 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MMO1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 650 3 0 {name=l32 sig_type=std_logic lab=co}
C {lab_pin.sym} 660 600 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 550 1 0 {name=l34 sig_type=std_logic lab=do1}
C {lab_pin.sym} 740 600 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RDO2
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 550 1 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 650 3 0 {name=l37 sig_type=std_logic lab=do2}
C {lab_pin.sym} 1360 600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MMO2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2120 650 3 0 {name=l39 sig_type=std_logic lab=co}
C {lab_pin.sym} 2060 600 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 550 1 0 {name=l41 sig_type=std_logic lab=do2}
C {lab_pin.sym} 2140 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RDBI
W=1
L=460.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 850 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 950 3 0 {name=l44 sig_type=std_logic lab=dbi}
C {lab_pin.sym} -40 900 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MMBI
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 950 3 0 {name=l46 sig_type=std_logic lab=bias}
C {lab_pin.sym} 660 900 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 850 1 0 {name=l48 sig_type=std_logic lab=dbi}
C {lab_pin.sym} 740 900 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RDSE
W=1
L=1845.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 850 1 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 950 3 0 {name=l51 sig_type=std_logic lab=dse}
C {lab_pin.sym} 1360 900 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=MMSE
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
C {lab_pin.sym} 2120 950 3 0 {name=l53 sig_type=std_logic lab=cse}
C {lab_pin.sym} 2060 900 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 850 1 0 {name=l55 sig_type=std_logic lab=dse}
C {lab_pin.sym} 2140 900 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MCA
W=8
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
C {lab_pin.sym} 20 1250 3 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} -40 1200 0 0 {name=l58 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 20 1150 1 0 {name=l59 sig_type=std_logic lab=ca}
C {lab_pin.sym} 40 1200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MCB
W=8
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
C {lab_pin.sym} 720 1250 3 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 660 1200 0 0 {name=l62 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 720 1150 1 0 {name=l63 sig_type=std_logic lab=cb}
C {lab_pin.sym} 740 1200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MCO
W=8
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
C {lab_pin.sym} 1420 1250 3 0 {name=l65 sig_type=std_logic lab=out_1v0}
C {lab_pin.sym} 1360 1200 0 0 {name=l66 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1420 1150 1 0 {name=l67 sig_type=std_logic lab=co}
C {lab_pin.sym} 1440 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MCSE
W=2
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
C {lab_pin.sym} 2120 1250 3 0 {name=l69 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2060 1200 0 0 {name=l70 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 2120 1150 1 0 {name=l71 sig_type=std_logic lab=cse}
C {lab_pin.sym} 2140 1200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1500 0 0 {name=MF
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
C {lab_pin.sym} 20 1450 1 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1500 0 0 {name=l74 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1550 3 0 {name=l75 sig_type=std_logic lab=fs}
C {lab_pin.sym} 40 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1500 0 0 {name=RFS
W=1
L=1229.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 1450 1 0 {name=l77 sig_type=std_logic lab=fs}
C {lab_pin.sym} 700 1550 3 0 {name=l78 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 660 1500 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MCS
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
C {lab_pin.sym} 1420 1450 1 0 {name=l80 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1360 1500 0 0 {name=l81 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1420 1550 3 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=RCB
W=0.35
L=10768.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 1450 1 0 {name=l84 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 2100 1550 3 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1500 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 1800 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 20 1750 1 0 {name=l87 sig_type=std_logic lab=a}
C {lab_pin.sym} -40 1800 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1850 3 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 1800 0 0 {name=Q2A
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 720 1750 1 0 {name=l90 sig_type=std_logic lab=s5}
C {lab_pin.sym} 660 1800 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1850 3 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1400 1800 0 0 {name=Q2B
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 1420 1750 1 0 {name=l93 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1360 1800 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1850 3 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2100 1800 0 0 {name=Q2C
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 2120 1750 1 0 {name=l96 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2060 1800 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1850 3 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 2100 0 0 {name=Q2D
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 20 2050 1 0 {name=l99 sig_type=std_logic lab=s5}
C {lab_pin.sym} -40 2100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2150 3 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 2100 0 0 {name=Q2E
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 720 2050 1 0 {name=l102 sig_type=std_logic lab=s5}
C {lab_pin.sym} 660 2100 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2150 3 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1400 2100 0 0 {name=Q2F
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 1420 2050 1 0 {name=l105 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1360 2100 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2150 3 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2100 2100 0 0 {name=Q2G
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 2120 2050 1 0 {name=l108 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2060 2100 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2150 3 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 2400 0 0 {name=Q2H
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 20 2350 1 0 {name=l111 sig_type=std_logic lab=s5}
C {lab_pin.sym} -40 2400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2450 3 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 2400 0 0 {name=R1ATH
W=2.85
L=4413
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 2350 1 0 {name=l114 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 2450 3 0 {name=l115 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 660 2400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1400 2400 0 0 {name=R1ATG
W=2
L=31328
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2350 1 0 {name=l117 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 2450 3 0 {name=l118 sig_type=std_logic lab=tap_a}
C {poly_load.sym} 2100 2400 0 0 {name=CPATP
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 2100 2350 1 0 {name=l119 sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 2450 3 0 {name=l120 sig_type=std_logic lab=vss}
C {poly_load.sym} 0 2700 0 0 {name=CPATM
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 0 2650 1 0 {name=l121 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 0 2750 3 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 2700 0 0 {name=R1ABH
W=2.85
L=4413
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 2650 1 0 {name=l123 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 700 2750 3 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1400 2700 0 0 {name=R1ABG
W=2
L=31328
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2650 1 0 {name=l126 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 1400 2750 3 0 {name=l127 sig_type=std_logic lab=vss}
C {poly_load.sym} 2100 2700 0 0 {name=CPABP
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 2100 2650 1 0 {name=l128 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 2100 2750 3 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R1BTH
W=2.85
L=4413
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2950 1 0 {name=l130 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 3050 3 0 {name=l131 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} -40 3000 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 700 3000 0 0 {name=R1BTG
W=2
L=31328
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 2950 1 0 {name=l133 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 3050 3 0 {name=l134 sig_type=std_logic lab=tap_b}
C {poly_load.sym} 1400 3000 0 0 {name=CPBTP
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 1400 2950 1 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 3050 3 0 {name=l136 sig_type=std_logic lab=vss}
C {poly_load.sym} 2100 3000 0 0 {name=CPBTM
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 2100 2950 1 0 {name=l137 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 2100 3050 3 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3300 0 0 {name=R1BBH
W=2.85
L=4413
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 3250 1 0 {name=l139 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 0 3350 3 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 3300 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 700 3300 0 0 {name=R1BBG
W=2
L=31328
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 3250 1 0 {name=l142 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 700 3350 3 0 {name=l143 sig_type=std_logic lab=vss}
C {poly_load.sym} 1400 3300 0 0 {name=CPBBP
W=2
L=15664
spiceprefix=X}
C {lab_pin.sym} 1400 3250 1 0 {name=l144 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 1400 3350 3 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 3300 0 0 {name=R0
W=2.85
L=446.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 3250 1 0 {name=l146 sig_type=std_logic lab=b}
C {lab_pin.sym} 2100 3350 3 0 {name=l147 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2060 3300 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=RT0_0
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 3550 1 0 {name=l149 sig_type=std_logic lab=s0}
C {lab_pin.sym} 0 3650 3 0 {name=l150 sig_type=std_logic lab=s1}
C {lab_pin.sym} -40 3600 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 3600 0 0 {name=RT1_0
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 3550 1 0 {name=l152 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 3650 3 0 {name=l153 sig_type=std_logic lab=t1_1}
C {lab_pin.sym} 660 3600 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 3600 0 0 {name=RT1_1
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 3550 1 0 {name=l155 sig_type=std_logic lab=t1_1}
C {lab_pin.sym} 1400 3650 3 0 {name=l156 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1360 3600 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 3600 0 0 {name=RT2_0
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 3550 1 0 {name=l158 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 3650 3 0 {name=l159 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 2060 3600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=RT2_1
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 3850 1 0 {name=l161 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 0 3950 3 0 {name=l162 sig_type=std_logic lab=t2_2}
C {lab_pin.sym} -40 3900 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 3900 0 0 {name=RT2_2
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 3850 1 0 {name=l164 sig_type=std_logic lab=t2_2}
C {lab_pin.sym} 700 3950 3 0 {name=l165 sig_type=std_logic lab=t2_3}
C {lab_pin.sym} 660 3900 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 3900 0 0 {name=RT2_3
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 3850 1 0 {name=l167 sig_type=std_logic lab=t2_3}
C {lab_pin.sym} 1400 3950 3 0 {name=l168 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1360 3900 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 3900 0 0 {name=RT3_0
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 3850 1 0 {name=l170 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2100 3950 3 0 {name=l171 sig_type=std_logic lab=t3_1}
C {lab_pin.sym} 2060 3900 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4200 0 0 {name=RT3_1
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4150 1 0 {name=l173 sig_type=std_logic lab=t3_1}
C {lab_pin.sym} 0 4250 3 0 {name=l174 sig_type=std_logic lab=t3_2}
C {lab_pin.sym} -40 4200 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 4200 0 0 {name=RT3_2
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 4150 1 0 {name=l176 sig_type=std_logic lab=t3_2}
C {lab_pin.sym} 700 4250 3 0 {name=l177 sig_type=std_logic lab=t3_3}
C {lab_pin.sym} 660 4200 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 4200 0 0 {name=RT3_3
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 4150 1 0 {name=l179 sig_type=std_logic lab=t3_3}
C {lab_pin.sym} 1400 4250 3 0 {name=l180 sig_type=std_logic lab=t3_4}
C {lab_pin.sym} 1360 4200 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 4200 0 0 {name=RT3_4
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 4150 1 0 {name=l182 sig_type=std_logic lab=t3_4}
C {lab_pin.sym} 2100 4250 3 0 {name=l183 sig_type=std_logic lab=t3_5}
C {lab_pin.sym} 2060 4200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4500 0 0 {name=RT3_5
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4450 1 0 {name=l185 sig_type=std_logic lab=t3_5}
C {lab_pin.sym} 0 4550 3 0 {name=l186 sig_type=std_logic lab=t3_6}
C {lab_pin.sym} -40 4500 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 4500 0 0 {name=RT3_6
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 4450 1 0 {name=l188 sig_type=std_logic lab=t3_6}
C {lab_pin.sym} 700 4550 3 0 {name=l189 sig_type=std_logic lab=t3_7}
C {lab_pin.sym} 660 4500 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 4500 0 0 {name=RT3_7
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 4450 1 0 {name=l191 sig_type=std_logic lab=t3_7}
C {lab_pin.sym} 1400 4550 3 0 {name=l192 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1360 4500 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 4500 0 0 {name=RT4_0
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 4450 1 0 {name=l194 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2100 4550 3 0 {name=l195 sig_type=std_logic lab=t4_1}
C {lab_pin.sym} 2060 4500 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4800 0 0 {name=RT4_1
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4750 1 0 {name=l197 sig_type=std_logic lab=t4_1}
C {lab_pin.sym} 0 4850 3 0 {name=l198 sig_type=std_logic lab=t4_2}
C {lab_pin.sym} -40 4800 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 4800 0 0 {name=RT4_2
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 4750 1 0 {name=l200 sig_type=std_logic lab=t4_2}
C {lab_pin.sym} 700 4850 3 0 {name=l201 sig_type=std_logic lab=t4_3}
C {lab_pin.sym} 660 4800 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 4800 0 0 {name=RT4_3
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 4750 1 0 {name=l203 sig_type=std_logic lab=t4_3}
C {lab_pin.sym} 1400 4850 3 0 {name=l204 sig_type=std_logic lab=t4_4}
C {lab_pin.sym} 1360 4800 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 4800 0 0 {name=RT4_4
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 4750 1 0 {name=l206 sig_type=std_logic lab=t4_4}
C {lab_pin.sym} 2100 4850 3 0 {name=l207 sig_type=std_logic lab=t4_5}
C {lab_pin.sym} 2060 4800 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5100 0 0 {name=RT4_5
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5050 1 0 {name=l209 sig_type=std_logic lab=t4_5}
C {lab_pin.sym} 0 5150 3 0 {name=l210 sig_type=std_logic lab=t4_6}
C {lab_pin.sym} -40 5100 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 5100 0 0 {name=RT4_6
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 5050 1 0 {name=l212 sig_type=std_logic lab=t4_6}
C {lab_pin.sym} 700 5150 3 0 {name=l213 sig_type=std_logic lab=t4_7}
C {lab_pin.sym} 660 5100 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 5100 0 0 {name=RT4_7
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 5050 1 0 {name=l215 sig_type=std_logic lab=t4_7}
C {lab_pin.sym} 1400 5150 3 0 {name=l216 sig_type=std_logic lab=t4_8}
C {lab_pin.sym} 1360 5100 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 5100 0 0 {name=RT4_8
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 5050 1 0 {name=l218 sig_type=std_logic lab=t4_8}
C {lab_pin.sym} 2100 5150 3 0 {name=l219 sig_type=std_logic lab=t4_9}
C {lab_pin.sym} 2060 5100 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5400 0 0 {name=RT4_9
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5350 1 0 {name=l221 sig_type=std_logic lab=t4_9}
C {lab_pin.sym} 0 5450 3 0 {name=l222 sig_type=std_logic lab=t4_10}
C {lab_pin.sym} -40 5400 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 5400 0 0 {name=RT4_10
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 5350 1 0 {name=l224 sig_type=std_logic lab=t4_10}
C {lab_pin.sym} 700 5450 3 0 {name=l225 sig_type=std_logic lab=t4_11}
C {lab_pin.sym} 660 5400 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 5400 0 0 {name=RT4_11
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 5350 1 0 {name=l227 sig_type=std_logic lab=t4_11}
C {lab_pin.sym} 1400 5450 3 0 {name=l228 sig_type=std_logic lab=t4_12}
C {lab_pin.sym} 1360 5400 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 5400 0 0 {name=RT4_12
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 5350 1 0 {name=l230 sig_type=std_logic lab=t4_12}
C {lab_pin.sym} 2100 5450 3 0 {name=l231 sig_type=std_logic lab=t4_13}
C {lab_pin.sym} 2060 5400 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5700 0 0 {name=RT4_13
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5650 1 0 {name=l233 sig_type=std_logic lab=t4_13}
C {lab_pin.sym} 0 5750 3 0 {name=l234 sig_type=std_logic lab=t4_14}
C {lab_pin.sym} -40 5700 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 5700 0 0 {name=RT4_14
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 5650 1 0 {name=l236 sig_type=std_logic lab=t4_14}
C {lab_pin.sym} 700 5750 3 0 {name=l237 sig_type=std_logic lab=t4_15}
C {lab_pin.sym} 660 5700 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 5700 0 0 {name=RT4_15
W=2.85
L=2.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 5650 1 0 {name=l239 sig_type=std_logic lab=t4_15}
C {lab_pin.sym} 1400 5750 3 0 {name=l240 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1360 5700 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 5700 0 0 {name=RS1
W=1
L=296.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 5650 1 0 {name=l242 sig_type=std_logic lab=out_1v0}
C {lab_pin.sym} 2100 5750 3 0 {name=l243 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2060 5700 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 6000 0 0 {name=RS2
W=1
L=296.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5950 1 0 {name=l245 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 6050 3 0 {name=l246 sig_type=std_logic lab=out_0v6}
C {lab_pin.sym} -40 6000 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 6000 0 0 {name=RS3
W=1
L=296.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 5950 1 0 {name=l248 sig_type=std_logic lab=out_0v6}
C {lab_pin.sym} 700 6050 3 0 {name=l249 sig_type=std_logic lab=o3}
C {lab_pin.sym} 660 6000 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 6000 0 0 {name=RS4
W=1
L=296.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 5950 1 0 {name=l251 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1400 6050 3 0 {name=l252 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1360 6000 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 6000 0 0 {name=RS5
W=1
L=296.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 5950 1 0 {name=l254 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2100 6050 3 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 6000 0 0 {name=l256 sig_type=std_logic lab=vss}
C {poly_load.sym} 0 6300 0 0 {name=CW_GATE
W=10
L=47.2
spiceprefix=X}
C {lab_pin.sym} 0 6250 1 0 {name=l257 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 6350 3 0 {name=l258 sig_type=std_logic lab=vss}
C {poly_load.sym} 700 6300 0 0 {name=CW_VCASC
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 700 6250 1 0 {name=l259 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 700 6350 3 0 {name=l260 sig_type=std_logic lab=vss}
C {poly_load.sym} 1400 6300 0 0 {name=CW_A
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 1400 6250 1 0 {name=l261 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 6350 3 0 {name=l262 sig_type=std_logic lab=vss}
C {poly_load.sym} 2100 6300 0 0 {name=CW_B
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 2100 6250 1 0 {name=l263 sig_type=std_logic lab=b}
C {lab_pin.sym} 2100 6350 3 0 {name=l264 sig_type=std_logic lab=vss}
C {poly_load.sym} 0 6600 0 0 {name=CW_TAP_A
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 0 6550 1 0 {name=l265 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 0 6650 3 0 {name=l266 sig_type=std_logic lab=vss}
C {poly_load.sym} 700 6600 0 0 {name=CW_TAP_B
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 700 6550 1 0 {name=l267 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 700 6650 3 0 {name=l268 sig_type=std_logic lab=vss}
C {poly_load.sym} 1400 6600 0 0 {name=CW_OUT_1V0
W=10
L=28.3
spiceprefix=X}
C {lab_pin.sym} 1400 6550 1 0 {name=l269 sig_type=std_logic lab=out_1v0}
C {lab_pin.sym} 1400 6650 3 0 {name=l270 sig_type=std_logic lab=vss}
C {poly_load.sym} 2100 6600 0 0 {name=CW_OUT_0V6
W=10
L=18.9
spiceprefix=X}
C {lab_pin.sym} 2100 6550 1 0 {name=l271 sig_type=std_logic lab=out_0v6}
C {lab_pin.sym} 2100 6650 3 0 {name=l272 sig_type=std_logic lab=vss}
