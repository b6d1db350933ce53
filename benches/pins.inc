* pin drivers of the host chip

* Take the default trim code, the one nearest 1.000 V untrimmed at tt
.param default_code=16

* Drive each static pin through 1 kohm from the supply node or ground, so a
* high pin carries the supply ripple as a CMOS driver would.
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2}
+ bit3={floor(code/8)%2} bit4={floor(code/16)%2}
rtrim0h trim0 vdd {bit0 > 0.5 ? 1k : 1e12}
rtrim0l trim0 0 {bit0 > 0.5 ? 1e12 : 1k}
rtrim1h trim1 vdd {bit1 > 0.5 ? 1k : 1e12}
rtrim1l trim1 0 {bit1 > 0.5 ? 1e12 : 1k}
rtrim2h trim2 vdd {bit2 > 0.5 ? 1k : 1e12}
rtrim2l trim2 0 {bit2 > 0.5 ? 1e12 : 1k}
rtrim3h trim3 vdd {bit3 > 0.5 ? 1k : 1e12}
rtrim3l trim3 0 {bit3 > 0.5 ? 1e12 : 1k}
rtrim4h trim4 vdd {bit4 > 0.5 ? 1k : 1e12}
rtrim4l trim4 0 {bit4 > 0.5 ? 1e12 : 1k}

* Drive the range pin the same way. A deck that switches the range while
* running sets range_switched=1 and drives the pin itself.
.param range_switched=0
rrangeh range vdd {range_switched < 0.5 && range_select > 0.5 ? 1k : 1e12}
rrangel range 0 {range_switched < 0.5 && range_select < 0.5 ? 1k : 1e12}

* Feed vdd through 10 ohm from the deck's own source
rsupply source vdd 10

* ADC reference buffer input
cload vref 0 10p

.options num_threads=1

* Allow vref the corner window, widened by the trim range away from the
* default code and by five sigma of the 15 mV mismatch limit on a mismatch
* sample. Every bench checks vref against it where it takes its figure, the
* command benches through bandgap/ngspice.py. The bounds are fractions of the
* target, because the 0.600 V range is a fixed tap of the 1.000 V range and
* the trim scales both alike, so at another code the 0.600 V range may move
* by 36 mV where the 1.000 V range moves by 60 mV.
.param window_corner=0.03 window_code=0.06 window_sample=0.075
.param vref_target={1 - 0.4*range_select}
.param vref_window={window_corner + (abs(code - default_code) > 0.5 ? window_code : 0) + (MC_MM_SWITCH > 0.5 ? window_sample : 0)}
vtarget target 0 dc {vref_target}
rtarget target 0 1meg
vwindow window 0 dc {vref_window}
rwindow window 0 1meg
