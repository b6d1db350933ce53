* loop gain on the project's extracted core, with the generic strips' capacitance
.include ../build/spice/dualrange_bandgap_strips_loop.spice
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap_strips_loop
.include loop.inc
.end
