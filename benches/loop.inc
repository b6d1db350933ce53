* loop bench: double injection at the amplifier output of the xdut top level

.param range_select=0 code={default_code} inject_v=1 inject_i=0
.include pins.inc

* supply
vsupply source 0 dc {vdd}
.include optran.inc

.control

* voltage injection
ac dec 20 1 100meg
let return_v = -v(xdut.amp_out)/v(xdut.gate)

* Switch to current injection by the sources' ac values alone. A reset here
* would drop the optran start-up and take the second run's operating point
* from gmin stepping, which need not be the first run's.
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 20 1 100meg
let through = v.xdut.vprobe#branch
let return_i = through/(1 - through)

* combine the two (Middlebrook)
let gain = (ac1.return_v*return_i - 1)/(ac1.return_v + return_i + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)

* Write the loop gain into the run folder
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase

let pm_deg = -180
meas ac crossing when gain_db=0
meas ac phase_at find phase when gain_db=0
let pm_deg = 180 + phase_at

* reject a wrong loop sign or a dead core
let dc_gain = real(gain[0])
if dc_gain < 1
  echo "loop gain $&dc_gain at 1 Hz is not positive and above one"
  let pm_deg = -180
end
if abs(op1.vref_op/op1.target - 1) > op1.window
  echo "vref $&op1.vref_op V is outside the corner window"
  let pm_deg = -180
end
print pm_deg
.endc
