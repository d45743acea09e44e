* utsens arc deck sg13g2_nand2_1 tt
* bench deck key: B falls with A held high, Y rises into 23.4 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.options reltol=1e-3

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd_supply VDD 0 1.2
vss_supply VSS 0 0
v_a A 0 pwl(0 0 1 0)
v_b B 0 pwl(0 0 1 0)
xdut Y A B VDD VSS sg13g2_nand2_1
c_y Y 0 1f
.control
set num_threads=1
alter c_y = 2.34e-14
alter @v_a[pwl] = [ 0 1.2 1e-11 1.2 1.71e-10 1.2 ]
alter @v_b[pwl] = [ 0 1.2 1e-11 1.2 1.71e-10 0 ]
tran 6.82e-13 4.1e-10 0 6.82e-13
meas tran delay trig v(b) val=0.6 fall=1 targ v(y) val=0.6 rise=LAST
meas tran transition trig v(y) val=0.24 rise=LAST targ v(y) val=0.96 rise=LAST
meas tran finish when v(y)=0.96 rise=LAST
.endc
.end
