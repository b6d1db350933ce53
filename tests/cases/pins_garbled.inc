* pin block with a value that is not a number
.param default_code=16
.param window_corner=0.03 window_code=0.06e window_sample=0.075
