* sg13g2_nand4_1: A B C D fall together, Y rises into 39 fF
* 329.4 ps 20-80% slew (549 ps full ramp), the reference point of utsens rank at tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param full_ramp=549p start=100p
vdd_supply vdd 0 1.2
vss_supply vss 0 0
v_in a 0 pulse(1.2 0 start full_ramp 1p 10n 20n)
e_b b 0 a 0 1
e_c c 0 a 0 1
e_d d 0 a 0 1
x_gate y a b c d vdd vss sg13g2_nand4_1
c_out y 0 39f

.tran 0.5p 3n
.meas tran together trig v(b) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.end
