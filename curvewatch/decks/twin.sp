* curvewatch playback twin: {{title}}

* switching coefficients of the solver
Vkup kup 0 PWL(
{{k_up}})
Vkdown kdown 0 PWL(
{{k_down}})
Rkup kup 0 1e6
Rkdown kdown 0 1e6

* Start the operating point from the coefficients at t = 0. From an all-zero guess the
* driver has no conductance at the die and the first iteration is singular.
.nodeset v(kup)={{k_up_start}} v(kdown)={{k_down_start}}

* driver, currents into the pad
{{c_comp}}
Bpulldown die 0 I = v(kdown) * pwl(v(die),
{{pulldown}})
Bpullup die 0 I = v(kup) * pwl({{vddio}} - v(die),
{{pullup}})
Bgnd_clamp die 0 I = pwl(v(die),
{{gnd_clamp}})
Bpower_clamp die 0 I = pwl({{vddio}} - v(die),
{{power_clamp}})

* package
{{package}}

* line
{{line}}

* receiver
{{receiver}}

.control
tran {{step}} {{stop}} 0 {{step}}
write {{raw}} {{vectors}}
.endc
.end
