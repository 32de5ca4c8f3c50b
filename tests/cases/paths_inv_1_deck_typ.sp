* Generated: the deck of lib/shoal/paths.tcl at commit 8c210a9, before fanout chains, for the sg13g2_inv_1 A to Y chain at typ_1p20V_25C; paths.test compares the lines after this one
* Chain of 6 sg13g2_inv_1 A to Y, 80 ps, 8 fF at its end
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-4

* Power the cells and tie their side inputs
vdd vdd 0 1.20
* no side inputs

* Drive two input edges into the chain, rising at 5e-11 and falling at 1.504e-09
vin in 0 pwl(0 0 5e-11 0 5.336e-11 0.024 5.84e-11 0.06 6.56e-11 0.12 7.848e-11 0.24 9.032e-11 0.36 1.02e-10 0.48 1.1384e-10 0.6 1.264e-10 0.72 1.4064e-10 0.84 1.5848e-10 0.96 1.9528e-10 1.08 2.4952e-10 1.14 3.0616e-10 1.176 3.44e-10 1.2 1.504e-09 1.2 1.50736e-09 1.176 1.5124e-09 1.14 1.5196e-09 1.08 1.53248e-09 0.96 1.54432e-09 0.84 1.556e-09 0.72 1.56784e-09 0.6 1.5804e-09 0.48 1.59464e-09 0.36 1.61248e-09 0.24 1.64928e-09 0.12 1.70352e-09 0.06 1.76016e-09 0.024 1.798e-09 0)
x1 n1 in vdd 0 sg13g2_inv_1
x2 n2 n1 vdd 0 sg13g2_inv_1
x3 n3 n2 vdd 0 sg13g2_inv_1
x4 n4 n3 vdd 0 sg13g2_inv_1
x5 n5 n4 vdd 0 sg13g2_inv_1
x6 out n5 vdd 0 sg13g2_inv_1
cload out 0 8e-15
.tran 2.667e-12 2.968889e-09

* Measure the path delay of each input edge and the settled level
.meas tran delay_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.meas tran settle_rise find v(out) at=1.504e-09
.meas tran delay_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1
.meas tran settle_fall find v(out) at=2.958e-09
.end
