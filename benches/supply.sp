nikgam channel analog supply current at settled codes
.include ../cells/nikgam_channel.spice
.include fixture.sp

* every shifter toggles: code 0, 63 at 2 us, 0 at 15 us, 32 at 28 us
.param edge=2n
vd0 d0_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0)
vd1 d1_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0)
vd2 d2_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0)
vd3 d3_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0)
vd4 d4_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0)
vd5 d5_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 15u {vddl} {15u+edge} 0 28u 0 {28u+edge} {vddl})
vtest test_en_drive 0 0
vpd pd_drive 0 0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(vddl) v(test_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 20n 41u 0 200n
wrdata supply.txt i(vsupply) v(vddl) v(test_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
