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
* Points: each input pin driven by its own source at the middle slew of its
* grid, its output at the grid's lightest load, side inputs of its first
* state; the source's current integrated on node q, one volt per fC
* ------------------------------------------------------------------------------
%POINTS%

.options %OPTIONS%
.tran %STEP% %STOP% 0 %MAX_STEP%

* ------------------------------------------------------------------------------
* Measures: charge from the start of each edge until the later of the input's
* delay threshold and the output's crossing of its own, to be divided by the
* input's swing by then
* ------------------------------------------------------------------------------
%MEASURES%

.end
