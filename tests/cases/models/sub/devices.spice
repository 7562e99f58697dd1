* two devices, one through a helper subcircuit, one unused
.subckt nfet_core d g s b w=1 l=1
m0 d g s b nfet_core__model.0 w={w} l={l}
.model nfet_core__model.0 nmos level=54
+ vth0=0.4
.model nfet_core__model.1 nmos level=54
+ vth0=0.41
.ends nfet_core

.subckt nfet_wrapped d g s b w=1 l=1
x0 d g s b nfet_core w={w} l={l}
.ends nfet_wrapped

.subckt pfet_unused d g s b w=1 l=1
m0 d g s b pfet_unused__model.0 w={w} l={l}
.model pfet_unused__model.0 pmos level=54
.ends pfet_unused

.model diode_top d is=1e-15
