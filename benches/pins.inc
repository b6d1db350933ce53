* pin drivers of the host chip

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

* ADC reference buffer input
cload vref 0 10p

* range marker, read back by the control blocks
vrangesel rangesel 0 dc {range_select}
rrangesel rangesel 0 1meg
vcodesel codesel 0 dc {code}
rcodesel codesel 0 1meg
vmismatch mismatch 0 dc {MC_MM_SWITCH}
rmismatch mismatch 0 1meg
