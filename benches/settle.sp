nikgam channel full-scale settling
.include ../cells/nikgam_channel.spice
.include fixture.sp

* code 0, then 63 at 10 us, then 0 at 20 us
.param edge=2n
vd0 d0_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vd1 d1_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vd2 d2_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vd3 d3_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vd4 d4_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vd5 d5_drive 0 pwl(0 0 10u 0 {10u+edge} {vddl} 20u {vddl} {20u+edge} 0)
vtest test_en_drive 0 0
vpd pd_drive 0 0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 5n 30u 0 20n
wrdata settle.txt v(out) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
