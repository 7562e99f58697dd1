* epoch-arc constraint search: {{TITLE}}
{{HEADER}}

vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0

{{PARAMS}}

{{INSTANCES}}

.end
