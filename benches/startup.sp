* start-up after a supply ramp
.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code} ramp_us=10
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap

* supply ramp
vsupply source 0 pwl(0 0 {ramp_us*1u} {vdd})

* ramp end, read back by the control block
vrampend rampend 0 dc {ramp_us*1u}
rrampend rampend 0 1meg

.tran 0.2u {ramp_us*1u + 400u}
.control
run

* Write the transient into the run folder
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(vref)

let ramp_end = v(rampend)[0]
let final = v(vref)[length(v(vref)) - 1]
let target = v(target)[0]
let window = v(window)[0]

* last exit from the 1 % band
let band = abs(v(vref)/final - 1)
let settled_at = 1
meas tran settled_at when band=0.01 cross=LAST

* A part already inside the band when the ramp ends has settled at the end,
* so the figure is zero rather than negative.
let settle_us = (settled_at - ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end

* reject a final value outside the corner window
if abs(final/target - 1) > window
  echo "vref $&final V is outside the corner window"
  let settle_us = 1e6
end
print final settle_us
.endc
.end
