* epoch-arc reference delay: {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{CELL_FILE}}"
.temp {{TEMP}}
.option method=gear

* supplies
vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

* inputs, the state clocked in 1 ns a step before the measured edge
{{SOURCES}}

* cell and load
x1 {{PORTS}} {{CELL}}
cload {{OUTPUT}} 0 {{LOAD}}

.tran {{STEP}} {{STOP}}

* 50% to 50%, and the output slew between its slew thresholds
.meas tran delay trig v({{RELATED}}) val={{HALF}} {{RELATED_EDGE}}=1 td={{EVENT_START}}
+ targ v({{OUTPUT}}) val={{HALF}} {{OUTPUT_EDGE}}=1 td={{EVENT_START}}
.meas tran slew trig v({{OUTPUT}}) val={{SLEW_FROM}} {{OUTPUT_EDGE}}=1 td={{EVENT_START}}
+ targ v({{OUTPUT}}) val={{SLEW_TO}} {{OUTPUT_EDGE}}=1 td={{EVENT_START}}
.meas tran final find v({{OUTPUT}}) at={{LAST}}

.end
