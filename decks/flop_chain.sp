* Path of {{CELL}} CLK to {{PIN}} into {{STAGES}} {{FOLLOWER}}, {{SLEW_PS}} ps, {{LOAD_FF}} fF at its end
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cells and tie their side inputs
vdd vdd 0 {{VDD}}
{{SIDE}}

* Release the reset, then clock D in high at {{T0}} and, after it falls at {{T1}}, low at {{T2}}
vclk clk 0 pwl({{PWL_CLK}})
vd d 0 pwl({{PWL_D}})
vreset reset_b 0 pwl({{PWL_RESET}})
{{INSTANCES}}
cload out 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure the path delay of each clock edge and the settled level
.meas tran delay_{{EDGE_A}} trig v(clk) val={{VIN}} rise=1 targ v(out) val={{VOUT_A}} {{OUT_A}}=1
.meas tran settle_{{EDGE_A}} find v(out) at={{T2}}
.meas tran delay_{{EDGE_B}} trig v(clk) val={{VIN}} rise=1 td={{T1}} targ v(out) val={{VOUT_B}} {{OUT_B}}=1 td={{T1}}
.meas tran settle_{{EDGE_B}} find v(out) at={{T4}}
.end
