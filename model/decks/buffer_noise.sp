nikgam model: buffer output noise in unity gain, input held at 1.5 V by an ideal source

vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1
vsense vdda vdda_buffer 0

vinput inp 0 dc 1.5 ac 1

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp out out ibn ibp inp 0 vdda_buffer awake vdda_buffer vss nikgam_buffer
cload out 0 30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) vinput dec 20 1 1meg 1
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
.endc
.end
