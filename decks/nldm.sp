* NLDM arc {{CELL}} {{RELATED}} to {{PIN}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cells and tie their side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Drive a rising edge into copy a and a falling edge into copy b, both at {{T0}}. Each copy
* starts from the DC operating point of its own input levels, so that no internal node
* holds charge from an earlier edge.
vin_a in_a 0 pwl({{PWL_A}})
vin_b in_b 0 pwl({{PWL_B}})
xa {{PORTS_A}} {{CELL}}
xb {{PORTS_B}} {{CELL}}
cload_a out_a 0 {{LOAD}}
cload_b out_b 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure delay, slew and settled output
.meas tran delay_a trig v(in_a) val={{VIN_A}} {{IN_A}}=1 targ v(out_a) val={{VOUT_A}} {{OUT_A}}=1
.meas tran slew_a trig v(out_a) val={{VS1_A}} {{OUT_A}}=1 targ v(out_a) val={{VS2_A}} {{OUT_A}}=1
.meas tran settle_a find v(out_a) at={{T_END}}
.meas tran delay_b trig v(in_b) val={{VIN_B}} {{IN_B}}=1 targ v(out_b) val={{VOUT_B}} {{OUT_B}}=1
.meas tran slew_b trig v(out_b) val={{VS1_B}} {{OUT_B}}=1 targ v(out_b) val={{VS2_B}} {{OUT_B}}=1
.meas tran settle_b find v(out_b) at={{T_END}}
.end
