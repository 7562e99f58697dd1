* epoch-arc confirmation of an arc with no blocking state: {{TITLE}}
* models, cell netlist and temperature
{{HEADER}}

* supplies
vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

* edge times and ramps
{{PARAMS}}

* sources, cell and load
{{INSTANCES}}

* analysis
.control
set num_threads=1
tran {{STEP}} {{STOP}}
wrdata {{CASE_DATA}} {{NODES}}
quit
.endc

.end
