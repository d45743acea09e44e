* ring oscillator of eleven sg13g2_inv_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-3

* SUPPLY
vdd_supply VDD 0 1.2
vss_supply VSS 0 0

* RING
xstage1 stage2 stage1 VDD VSS sg13g2_inv_1
xstage2 stage3 stage2 VDD VSS sg13g2_inv_1
xstage3 stage4 stage3 VDD VSS sg13g2_inv_1
xstage4 stage5 stage4 VDD VSS sg13g2_inv_1
xstage5 stage6 stage5 VDD VSS sg13g2_inv_1
xstage6 stage7 stage6 VDD VSS sg13g2_inv_1
xstage7 stage8 stage7 VDD VSS sg13g2_inv_1
xstage8 stage9 stage8 VDD VSS sg13g2_inv_1
xstage9 stage10 stage9 VDD VSS sg13g2_inv_1
xstage10 stage11 stage10 VDD VSS sg13g2_inv_1
xstage11 stage1 stage11 VDD VSS sg13g2_inv_1

* Start-up kick: .ic holds stage1 low for the operating point only. Without it every node
* sits at the metastable midpoint and the oscillation would grow from numerical noise.
.ic v(stage1)=0

.control
set num_threads=1
tran 1p 4n 0 0.1p
meas tran period_first trig v(stage1) val=0.6 rise=5 targ v(stage1) val=0.6 rise=6
meas tran period_second trig v(stage1) val=0.6 rise=6 targ v(stage1) val=0.6 rise=7
.endc
.end
