* %TITLE%
.lib "%MODEL_LIBRARY%" %PROCESS%
.temp %TEMP%
.param vdd=%VDD%

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
%NETLIST%

vsupply vpwr 0 {vdd}

* ------------------------------------------------------------------------------
* Points: one instance, one input ramp and one load each
* ------------------------------------------------------------------------------
%POINTS%

.tran %STEP% %STOP% 0 %MAX_STEP%

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
%MEASURES%

.end
