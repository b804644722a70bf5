nikgam model: transistor channel settling at code 32

* code 0, then 32 from 1 us
.param edge=2n
vd0 d0_drive 0 0
vd1 d1_drive 0 0
vd2 d2_drive 0 0
vd3 d3_drive 0 0
vd4 d4_drive 0 0
vd5 d5_drive 0 pwl(0 0 1u 0 {1u+edge} {vddl})
vtest test_en_drive 0 0
vpd pd_drive 0 0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vlow) v(vhigh) v(d5)
tran 20n 40u 0 200n
wrdata channel.txt v(out) v(vlow) v(vhigh) v(d5)
.endc
.end
