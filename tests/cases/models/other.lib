* a section called from another section
.lib extra
.param extra_knob=3
.endl extra

.lib unused
.param unused_knob=4
.endl unused
