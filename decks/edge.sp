* Edge {{CELL}} {{RELATED}} to {{PIN}}, input {{IN}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF, {{START}}
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cell and tie its side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive the measured input edge, alone or one settle after the opposite edge
vin in 0 pwl({{PWL}})
x1 {{PORTS}} {{CELL}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure delay, slew and settled output of the measured edge
.meas tran delay trig v(in) val={{VIN}} {{IN}}=1 targ v(out) val={{VOUT}} {{OUT}}=1
.meas tran slew trig v(out) val={{VS1}} {{OUT}}=1 targ v(out) val={{VS2}} {{OUT}}=1
.meas tran settle find v(out) at={{T_END}}
.end
