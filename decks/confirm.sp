* epoch-arc confirmation: {{TITLE}}
{{HEADER}}

vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

* sel=1 drives the pins from the arc's case stimulus, sel=0 from its opposite
.param sel=1
{{PARAMS}}

{{INSTANCES}}

.control
set num_threads=1
tran {{STEP}} {{STOP}}
wrdata {{CASE_DATA}} {{NODES}}
alterparam sel=0
reset
tran {{STEP}} {{STOP}}
wrdata {{OPPOSITE_DATA}} {{NODES}}
quit
.endc

.end
