* {{capacitance}} F
Vstep_{{index}} source_{{index}} 0 PWL(0 {{v_bias}} {{t_step}} {{v_bias}} {{t_top}} {{v_top}})
Rsource_{{index}} source_{{index}} near_{{index}} {{z0}}
{{lines}}
Rtermination_{{index}} far_{{index}} termination_{{index}} {{z0}}
Vtermination_{{index}} termination_{{index}} 0 {{v_bias}}
Cknown_{{index}} pad_{{index}} 0 {{capacitance}}
