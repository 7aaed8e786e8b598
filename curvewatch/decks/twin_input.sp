* curvewatch playback twin, Input model receiver {{name}}
{{c_comp}}
Breceiver_gnd_clamp {{node}} 0 I = pwl(v({{node}}),
{{gnd_clamp}})
Breceiver_power_clamp {{node}} 0 I = pwl({{vddio}} - v({{node}}),
{{power_clamp}})
