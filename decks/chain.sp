* Chain of {{STAGES}} {{CELL}} {{RELATED}} to {{PIN}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF at its end
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cells and tie their side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive two input edges into the chain, rising at {{T0}} and falling at {{T2}}
vin in 0 pwl({{PWL}})
{{INSTANCES}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure the path delay of each input edge and the settled level
.meas tran delay_{{IN_A}} trig v(in) val={{VIN_A}} {{IN_A}}=1 targ v(out) val={{VOUT_A}} {{OUT_A}}=1
.meas tran settle_{{IN_A}} find v(out) at={{T2}}
.meas tran delay_{{IN_B}} trig v(in) val={{VIN_B}} {{IN_B}}=1 targ v(out) val={{VOUT_B}} {{OUT_B}}=1
.meas tran settle_{{IN_B}} find v(out) at={{T4}}
.end
