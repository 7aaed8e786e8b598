* curvewatch TDR calibration on known capacitors

{{circuits}}

.control
tran {{time_step}} {{stop}} 0 {{time_step}}
write {{raw}} {{vectors}}
.endc
.end
