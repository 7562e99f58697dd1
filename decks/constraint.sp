* epoch-arc constraint search: {{TITLE}}
* models, cell netlist and temperature
{{HEADER}}

* supplies
vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

* edge times, ramps and loads, altered between runs
{{PARAMS}}

* input sources, one instance for each table entry
{{SOURCES}}

* cells
{{CELLS}}

* loads
{{LOADS}}

* stored state
{{STATE}}

* analysis: tran {{STEP}} up to each run's stop time, run from the ngspice
* session after the parameters are altered
.end
