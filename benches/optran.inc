* operating point of the small-signal benches

* Integrate the start-up with gear, because the trapezoidal rule leaves junction
* charge current in the pnps' base currents at the operating point, which makes
* their base noise several times too large at ff, 125 C.
.options method=gear

.control

* Reach the operating point by a transient start-up from zero with the
* supply applied as a step, with no iteration, gmin or source stepping.
optran 0 0 0 0.5u 400u 0
op

* Keep vref and its window for the deck's own check
let vref_op = v(vref)
let target = v(target)
let window = v(window)
.endc
