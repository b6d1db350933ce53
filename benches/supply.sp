* supply current after start-up
.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code}
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap

* supply ramp
vsupply source 0 pwl(0 0 10u {vdd})

.tran 0.5u 500u
.control
run

* average over the last 100 us
let idd_ua = 1e6
meas tran idd_avg avg i(vsupply) from=400u to=500u
meas tran vref_end find v(vref) at=500u
let idd_ua = -idd_avg*1e6

* reject a dead core, whose current is only the start-up leg's
let target = v(target)[0]
let window = v(window)[0]
if abs(vref_end/target - 1) > window
  echo "vref $&vref_end V is outside the corner window"
  let idd_ua = 1e6
end
print idd_ua
.endc
.end
