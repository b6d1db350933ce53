* operating bench: start-up on a supply ramp, range low, then high while running

.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code}
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap

* supply ramp
vsupply source 0 pwl(0 0 10u {vdd})

* range low until 400 us, then high with a 1 us edge
.param range_switched=1
brange rangedrive 0 v = v(vdd) * min(max((time - 400u)/1u, 0), 1)
rrange range rangedrive 1k

.tran 0.5u 700u
.control
run

* sample both ranges
let vref_1v0_mv = 0
let vref_0v6_mv = 0
meas tran vref_low find v(vref) at=399u
meas tran vref_high find v(vref) at=699u
let vref_1v0_mv = vref_low*1000
let vref_0v6_mv = vref_high*1000
print vref_1v0_mv vref_0v6_mv
.endc
