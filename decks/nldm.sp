* NLDM arc {{CELL}} {{RELATED}} to {{PIN}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cell and tie its side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive two input edges into the loaded cell, rising at {{T0}} and falling at {{T2}}
vin in 0 pwl({{PWL}})
x1 {{PORTS}} {{CELL}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure delay, slew and settled output
.meas tran delay_a trig v(in) val={{VIN_A}} {{IN_A}}=1 targ v(out) val={{VOUT_A}} {{OUT_A}}=1
.meas tran slew_a trig v(out) val={{VS1_A}} {{OUT_A}}=1 targ v(out) val={{VS2_A}} {{OUT_A}}=1
.meas tran settle_a find v(out) at={{T2}}
.meas tran delay_b trig v(in) val={{VIN_B}} {{IN_B}}=1 targ v(out) val={{VOUT_B}} {{OUT_B}}=1
.meas tran slew_b trig v(out) val={{VS1_B}} {{OUT_B}}=1 targ v(out) val={{VS2_B}} {{OUT_B}}=1
.meas tran settle_b find v(out) at={{T4}}
.end
