* pincap: capacitance of {{CELL}} pin {{RELATED}}, charge over swing, input slew {{SLEW_PS}} ps, load {{LOAD_FF}} fF on {{PIN}}
* The pin is driven by a straight ramp up (edge a) and down (edge b); the charge the
* source delivers over each edge and its settling, over the swing, is the rise and fall
* capacitance.
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}
vdd vdd 0 {{VDD}}
{{SIDE}}
vin in 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}} {{T2}} {{V1}} {{T3}} {{V0}})
x1 {{PORTS}} {{CELL}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}
.meas tran q_a integ i(vin) from={{T0}} to={{T2}}
.meas tran q_b integ i(vin) from={{T2}} to={{T4}}
.end
