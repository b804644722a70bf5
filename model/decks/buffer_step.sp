nikgam model: buffer large step in unity gain, 0.3 to 2.7 V and back

vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1
vsense vdda vdda_buffer 0

* input steps through the source impedance
vinput source 0 pwl(0 0.3 5u 0.3 5.002u 2.7 15u 2.7 15.002u 0.3)
rinput source inp 1k

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp out out ibn ibp inp 0 vdda_buffer awake vdda_buffer vss nikgam_buffer
cload out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(inp)
tran 5n 25u
wrdata buffer_step.txt v(out) v(inp)
.endc
.end
