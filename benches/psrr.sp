* supply rejection at 1 kHz
.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code}
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap

* supply with the rejection source
vsupply source 0 dc {vdd} ac 1

.include optran.inc

.control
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
