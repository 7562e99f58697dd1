magic
tech sky130A
<< nwell >>
rect -38 261 oops
<< end
