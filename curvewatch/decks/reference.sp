* curvewatch reference run: {{title}}
.include {{header}}
.include {{netlist}}
{{receiver_include}}
.option gmin={{gmin}} {{options}}

* supplies, core loads and controls
{{sources}}

* stimulus: the bit pattern, 50 % points on the bit boundaries
{{stimulus}}

* pad at transistor level, assumed package and lossless line
Xdut {{ports}} {{cell}}
Rpkg pad pkg {{r_pkg}}
Lpkg pkg pin {{l_pkg}}
Cpkg pin 0 {{c_pkg}}
Tline pin 0 far 0 z0={{z0}} td={{line_delay}} {{line_breakpoints}}

* receiver at the far end
{{receiver}}

.control
tran {{max_step}} {{stop}} 0 {{max_step}}
write {{raw}} v(pad) v(pin) v(far)
.endc
.end
