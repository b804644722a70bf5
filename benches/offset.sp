nikgam buffer offset in unity gain
.include ../cells/nikgam_bias.spice
.include ../cells/nikgam_buffer.spice

.param vin=1.5

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1
vsense vdda vdda_buffer 0

* input steps from 0 V to vin, through the source impedance
vinput source 0 pwl(0 0 1u 0 1.002u {vin})
rinput source inp 1k

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp out out ibn ibp inp 0 vdda_buffer awake vdda_buffer vss nikgam_buffer
cload out 0 30p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 20n 30u
let idd = i(vsense)
wrdata offset.txt v(out) v(inp) idd
.endc

.end
