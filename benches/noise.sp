* output noise density at 1 kHz
.include ../spice/dualrange_bandgap.spice
.param range_select=0 code={default_code}
.include pins.inc
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 dualrange_bandgap

* supply, the input of the noise analysis
vsupply source 0 dc {vdd} ac 1

.include optran.inc

.control
noise v(vref) vsupply lin 1 1k 1k
setplot noise1
let density_uv = onoise_spectrum*1e6
if abs(op1.vref_op/op1.target - 1) > op1.window
  echo "vref $&op1.vref_op V is outside the corner window"
  let density_uv = 1e6
end
print density_uv

* Sweep the spectrum after the figure is taken, and write it into the run folder.
* The one-point run above makes no integrated plot, so the sweep's spectrum is noise2.
noise v(vref) vsupply dec 10 1 1meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
