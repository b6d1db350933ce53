v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=capacitor
format="@spiceprefix@name @pinlist sky130_fd_pr__model__parasitic__cap_p2ps w=@W l=@L"
template="name=C1
W=1
L=1
spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=sub dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {poly to substrate} 15 -11.25 0 0 0.2 0.2 {}
T {@W / @L} 15 6.25 0 0 0.2 0.2 {layer=13}
T {top} 5 -27.5 0 0 0.15 0.15 {layer=7}
T {sub} 5 18.75 0 0 0.15 0.15 {layer=7}
