* pin block without the code widening of the vref window
.param default_code=16
.param window_corner=0.03 window_sample=0.075
