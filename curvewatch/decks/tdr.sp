* curvewatch TDR: {{title}}
.include {{header}}
.include {{netlist}}
.option gmin={{gmin}} method={{method}} {{options}}

* supplies, pad in high impedance
{{sources}}

* 50 ohm source, line to the pad, line on to a matched termination
Vstep source 0 PWL(0 {{v_bias}} {{t_step}} {{v_bias}} {{t_top}} {{v_top}})
Rsource source near {{z0}}
{{lines}}
Rtermination far termination {{z0}}
Vtermination termination 0 {{v_bias}}

Xdut {{ports}} {{cell}}

.control
tran {{time_step}} {{stop}} 0 {{time_step}}
write {{raw}} v(near)
.endc
.end
