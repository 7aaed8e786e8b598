* curvewatch V-t fixture: {{title}}
.include {{header}}
.include {{netlist}}
.option gmin={{gmin}}

* supplies and enable
{{sources}}

* data input ramp between the core rails
Vdata {{data}} 0 PWL(0 {{v_from}} {{t_start}} {{v_from}} {{t_end}} {{v_to}})

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 {{v_fixture}}

Xdut {{ports}} {{cell}}

.control
tran {{max_step}} {{stop}} 0 {{max_step}}
write {{raw}} v(pad)
.endc
.end
