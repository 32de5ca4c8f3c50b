* Pin capacitance {{CELL}} {{RELATED}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF on {{PIN}}
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cell and tie its side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive the pin up at {{T0}} and down at {{T2}}
vin in 0 pwl({{PWL}})
x1 {{PORTS}} {{CELL}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure the charge of each edge and its settling
.meas tran q_a integ i(vin) from={{T0}} to={{T2}}
.meas tran q_b integ i(vin) from={{T2}} to={{T4}}
.end
