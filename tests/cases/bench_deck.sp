* utsens arc deck sg13g2_nand2_1 tt
* bench deck key: B falls with A held high, Y rises into 23.4 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.options reltol=1e-3

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends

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
