* epoch-arc pin capacitance: {{TITLE}}
{{HEADER}}

vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

{{PARAMS}}

{{INSTANCES}}

.end
