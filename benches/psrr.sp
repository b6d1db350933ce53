* supply rejection at 1 kHz
.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code}
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap
rrangeh range vdd {range_select > 0.5 ? 1k : 1e12}
rrangel range 0 {range_select > 0.5 ? 1e12 : 1k}
vsupply source 0 dc {vdd} ac 1
rsupply source vdd 10
.options num_threads=1

* Integrate the start-up with gear, because the trapezoidal rule leaves junction
* charge current in the pnps' base currents at the operating point, which makes
* their base noise several times too large at ff, 125 C.
.options method=gear

.control

* Reach the operating point by a transient start-up from zero with the
* supply applied as a step, with no iteration, gmin or source stepping.
optran 0 0 0 0.5u 400u 0
op
let vref_op = v(vref)
let target = v(target)
let window = v(window)
ac dec 10 10 1meg
let rejection = -db(v(vref))

* Write the rejection curve into the run folder
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection

let psrr_db = 0
meas ac rejection_1k find rejection at=1k
let psrr_db = rejection_1k

* reject an operating point outside the corner window
if abs(op1.vref_op/op1.target - 1) > op1.window
  echo "vref $&op1.vref_op V is outside the corner window"
  let psrr_db = 0
end
print psrr_db
.endc
.end
