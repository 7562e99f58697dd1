* parameters kept in order
.option scale=1.0u
.param
+ vth_shift = 0.01
+ tox_scale = 1.0
