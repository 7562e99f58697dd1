* a small model library in the kit's layout: sections, includes, a nested
* section call, subcircuits that call models and other subcircuits
.lib tt
.param corner_factor=1
.include "sub/params.spice"
.include "sub/devices.spice"
.lib "other.lib" extra
.endl tt

.lib ff
.param corner_factor=2
.include "sub/devices.spice"
.endl ff
