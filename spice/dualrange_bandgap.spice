* dualrange_bandgap

* The amplifier senses tap_b on its non-inverting input. Node B moves about
* three times as far as node A when the mirror gate moves, so this is the
* only polarity with negative feedback.

.subckt dualrange_bandgap vdd vss vref range trim4 trim3 trim2 trim1 trim0
xcore vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6 bandgap_core
xamp vdd vss tap_b tap_a gate bias bandgap_amp
xstartup vdd vss gate sense tap_a bandgap_startup
xtrim vss s0 s1 s2 s3 s4 s5 trim0 trim1 trim2 trim3 trim4 bandgap_trim
xrange vdd vss range out_1v0 out_0v6 vref bandgap_range
.ends
