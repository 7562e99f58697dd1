* epoch-arc timed path: {{TITLE}}
* models, cell netlists and temperature
{{HEADER}}

* supplies
vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

* clock, and the data of the launch register
{{SOURCES}}

* cells on the path
{{CELLS}}

* loads: every other pin on the path's nets, and the output ports
{{LOADS}}

* analysis and measures, from the second clock edge on
.control
set num_threads=1
tran {{STEP}} {{STOP}}
{{MEASURES}}
quit
.endc

.end
