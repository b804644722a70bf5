nikgam channel levels over the 64 codes
.include ../cells/nikgam_channel.spice
.include fixture.sp

* binary count from code 0, one code every hold, after one hold of start-up
.param hold=2u edge=2n
vd0 d0_drive 0 pulse(0 {vddl} {2*hold} {edge} {edge} {hold-edge} {2*hold})
vd1 d1_drive 0 pulse(0 {vddl} {3*hold} {edge} {edge} {2*hold-edge} {4*hold})
vd2 d2_drive 0 pulse(0 {vddl} {5*hold} {edge} {edge} {4*hold-edge} {8*hold})
vd3 d3_drive 0 pulse(0 {vddl} {9*hold} {edge} {edge} {8*hold-edge} {16*hold})
vd4 d4_drive 0 pulse(0 {vddl} {17*hold} {edge} {edge} {16*hold-edge} {32*hold})
vd5 d5_drive 0 pulse(0 {vddl} {33*hold} {edge} {edge} {32*hold-edge} {64*hold})
vtest test_en_drive 0 0
vpd pd_drive 0 0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vlow) v(vhigh) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 100n 130u
wrdata levels.txt v(out) v(vlow) v(vhigh) v(vddl) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
