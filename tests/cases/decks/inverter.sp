inverter from the kit for the engine tests
{{HEADER}}
.param slew={{SLEW}}
.param load={{LOAD}}
vdd vpwr 0 1.8
vss vgnd 0 0
vin a 0 pwl(0 0 100p 0 '100p+slew/0.6' 1.8)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 'load'
.end
