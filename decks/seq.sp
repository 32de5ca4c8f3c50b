* Flip-flop probe {{CELL}}: {{WHAT}}
{{MODELS}}
.temp {{TEMP}}
.options {{OPTIONS}}

* Power the cell
vdd vdd 0 {{VDD}}

* Set the state with a clock or reset pulse, then launch the measured edge
vclk clk 0 pwl({{PWL_CLK}})
vd d 0 pwl({{PWL_D}})
vreset reset_b 0 pwl({{PWL_RESET}})
x1 {{PORTS}} {{CELL}}
cq q 0 {{LOAD}}
cqn qn 0 {{LOAD}}
.tran {{STEP}} {{STOP}}

* Measure the levels of Q and Q_N, which every run has
.meas tran q_end find v(q) at={{T_END}}
.meas tran q_max max v(q) from={{T_FROM}} to={{T_END}}
.meas tran q_min min v(q) from={{T_FROM}} to={{T_END}}
.meas tran q_at find v(q) at={{T_AT}}
.meas tran qn_end find v(qn) at={{T_END}}

* Read each crossing only where the output reached it, so that a probe in which the flop
* does not capture gives its levels and no failed measure
* optional measures: q_delay q_slew qn_delay qn_slew
.control
run
meas tran q_top max v(q) from={{T_FROM}} to={{T_END}}
meas tran q_bottom min v(q) from={{T_FROM}} to={{T_END}}
meas tran qn_top max v(qn) from={{T_FROM}} to={{T_END}}
meas tran qn_bottom min v(qn) from={{T_FROM}} to={{T_END}}
if {{Q_PAST_OUT}}
  meas tran q_delay trig v({{LAUNCH}}) val={{VIN}} {{LAUNCH_DIR}}=1 td={{T_FROM}} targ v(q) val={{VOUT_Q}} {{Q_DIR}}=1 td={{T_FROM}}
end
if {{Q_PAST_SLEW}}
  meas tran q_slew trig v(q) val={{VS1_Q}} {{Q_DIR}}=1 td={{T_FROM}} targ v(q) val={{VS2_Q}} {{Q_DIR}}=1 td={{T_FROM}}
end
if {{QN_PAST_OUT}}
  meas tran qn_delay trig v({{LAUNCH}}) val={{VIN}} {{LAUNCH_DIR}}=1 td={{T_FROM}} targ v(qn) val={{VOUT_QN}} {{QN_DIR}}=1 td={{T_FROM}}
end
if {{QN_PAST_SLEW}}
  meas tran qn_slew trig v(qn) val={{VS1_QN}} {{QN_DIR}}=1 td={{T_FROM}} targ v(qn) val={{VS2_QN}} {{QN_DIR}}=1 td={{T_FROM}}
end

* Quit here, since batch mode would otherwise run the analysis a second time
quit
.endc
.end
