nikgam model: buffer in unity gain, dc sweep of the input

vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1
vsense vdda vdda_buffer 0

vinput source 0 1.5
rinput source inp 1k

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp out out ibn ibp inp 0 vdda_buffer awake vdda_buffer vss nikgam_buffer
cload out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* 10 mV steps, since every point goes through gmin stepping under the kit's HSPICE mode and
* E(V) changes by a few microvolts between them
dc vinput 0.3 2.7 10m
let idd = i(vsense)
wrdata buffer_dc.txt v(out) v(inp) idd
.endc
.end
