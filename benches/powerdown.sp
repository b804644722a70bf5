nikgam channel powered down and woken at codes 63 and 40
.include ../cells/nikgam_channel.spice
.include fixture.sp

* code 63, then code 40 from 55 us; pd high from 15 to 35 us and from 70 to 90 us
.param edge=2n
vd0 d0_drive 0 pwl(0 {vddl} 55u {vddl} {55u+edge} 0)
vd1 d1_drive 0 pwl(0 {vddl} 55u {vddl} {55u+edge} 0)
vd2 d2_drive 0 pwl(0 {vddl} 55u {vddl} {55u+edge} 0)
vd3 d3_drive 0 {vddl}
vd4 d4_drive 0 pwl(0 {vddl} 55u {vddl} {55u+edge} 0)
vd5 d5_drive 0 {vddl}
vtest test_en_drive 0 0
vpd pd_drive 0 pwl(0 0 15u 0 {15u+edge} {vddl} 35u {vddl} {35u+edge} 0
+ 70u 0 {70u+edge} {vddl} 90u {vddl} {90u+edge} 0)

* gear, because the trapezoidal rule rings by 10 uA in the supply current once the channel is off
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vlow) v(pd) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vsupply) i(vhigh_source)
tran 100n 112u
wrdata powerdown.txt v(out) v(vlow) v(pd) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vsupply)
+ i(vhigh_source)
.endc
.end
