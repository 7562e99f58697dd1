* deliberate test bug, reset after option temp: {{TITLE}}
* The reset drops the temperature set just before it, so every analysis
* runs at 27 C and the sweep must be refused.

* models
.lib "{{MODELS}}" {{SECTION}}

* gate and drain, swept together; a p-channel device gets them negated
vg g 0 0
vd d 0 {{VDS_HIGH}}

* one device for each width, each behind its own ammeter
{{DEVICES}}

* the temperature that ngspice applies, written beside every point
bt t 0 v=temper

* Id against Vgs at both drain voltages for each temperature
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set num_threads=1
set appendwrite
foreach temperature {{TEMPERATURES}}
  option temp=$temperature
  reset
  dc vg 0 {{VGS_STOP}} {{VGS_STEP}} vd {{VDS_LOW}} {{VDS_HIGH}} {{VDS_STEP}}
  wrdata {{DATA}} v(d) v(t) {{CURRENTS}}
end
.endc
.end
