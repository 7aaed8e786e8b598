* curvewatch V-t fixture: {{title}}
.include {{header}}
.include {{netlist}}
.option gmin={{gmin}} {{options}}

* supplies and enable
{{sources}}

* data input ramp between the core rails
Vdata {{data}} 0 PWL({{ramp}})

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 {{v_fixture}}

Xdut {{ports}} {{cell}}

* one run per fixture, the ramp and fixture voltage altered in place
.control
{{analyses}}
.endc
.end
