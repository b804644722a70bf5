nikgam channel test pin into 100 pF
.include ../cells/nikgam_channel.spice
.include fixture.sp
.include reference_string.sp

* code 46 with test_en rising at 5 us onto a discharged pin, then 0, 46, 63 and 0, 101 us apart
.param edge=2n t1=106u t2=207u t3=308u t4=409u
vd0 d0_drive 0 pwl(0 0 {t3} 0 {t3+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vd1 d1_drive 0 pwl(0 {vddl} {t1} {vddl} {t1+edge} 0 {t2} 0 {t2+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vd2 d2_drive 0 pwl(0 {vddl} {t1} {vddl} {t1+edge} 0 {t2} 0 {t2+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vd3 d3_drive 0 pwl(0 {vddl} {t1} {vddl} {t1+edge} 0 {t2} 0 {t2+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vd4 d4_drive 0 pwl(0 0 {t3} 0 {t3+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vd5 d5_drive 0 pwl(0 {vddl} {t1} {vddl} {t1+edge} 0 {t2} 0 {t2+edge} {vddl} {t4} {vddl} {t4+edge} 0)
vtest test_en_drive 0 pwl(0 0 5u 0 {5u+edge} {vddl})
vpd pd_drive 0 0
.ic v(test)=0

* gear, because the trapezoidal rule rang by 9 mV on the column selects and 0.5 mV on sel at
* ss_cold from one time point to the next, and the read caught one phase of it
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(test) v(ref46) v(ref_low) v(ref_high) v(vddl) v(test_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 50n 511u 0 500n
wrdata testmode.txt v(test) v(ref46) v(ref_low) v(ref_high) v(vddl) v(test_en)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
