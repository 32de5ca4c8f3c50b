* Stage {{DRIVER}} {{RELATED}} to {{PIN}}, {{SLEW_PS}} ps, into {{LOAD_NAME}}
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cells and tie their side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive two input edges into the driver, rising at {{T0}} and falling at {{T2}}
vin in 0 pwl({{PWL}})
xdriver {{PORTS}} {{DRIVER}}

* Load the driver's output
{{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure the stage delay, the slew at the load and the settled level
.meas tran delay_{{OUT_A}} trig v(in) val={{VIN_A}} {{IN_A}}=1 targ v(out) val={{VOUT_A}} {{OUT_A}}=1
.meas tran slew_{{OUT_A}} trig v(out) val={{VS1_A}} {{OUT_A}}=1 targ v(out) val={{VS2_A}} {{OUT_A}}=1
.meas tran settle_{{OUT_A}} find v(out) at={{T2}}
.meas tran delay_{{OUT_B}} trig v(in) val={{VIN_B}} {{IN_B}}=1 targ v(out) val={{VOUT_B}} {{OUT_B}}=1
.meas tran slew_{{OUT_B}} trig v(out) val={{VS1_B}} {{OUT_B}}=1 targ v(out) val={{VS2_B}} {{OUT_B}}=1
.meas tran settle_{{OUT_B}} find v(out) at={{T4}}
.end
