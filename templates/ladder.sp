* %TITLE%
.lib "%MODEL_LIBRARY%" %PROCESS%
.temp %TEMP%
.param vdd=%VDD%

* ------------------------------------------------------------------------------
* Driver and receiver cells
* ------------------------------------------------------------------------------
%NETLIST%

vsupply vpwr  0 {vdd}
vquiet  quiet 0 0

* ------------------------------------------------------------------------------
* Points: one driver, input ramp, wire ladder and receiver each
* ------------------------------------------------------------------------------
%POINTS%

.tran %STEP% %STOP% 0 %MAX_STEP%

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
%MEASURES%

.end
