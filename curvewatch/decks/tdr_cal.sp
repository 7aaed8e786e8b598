* curvewatch TDR calibration on known capacitors
.option method={{method}} {{options}}

{{line_model}}
{{circuits}}

.control
tran {{time_step}} {{stop}} 0 {{time_step}}
write {{raw}} {{vectors}}
.endc
.end
