* loop gain at the amplifier output by double injection
.include ../build/spice/dualrange_bandgap_loop.spice
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap_loop
.include loop.inc
.end
