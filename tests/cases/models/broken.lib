* a subcircuit with no end
.lib tt
.subckt open d g s b
m0 d g s b open__model.0
.endl tt
