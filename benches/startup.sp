nikgam bias start-up under the buffer load, fast and slow vdda ramps
.include ../cells/nikgam_bias.spice
.include ../cells/nikgam_buffer.spice

* both ramps start at 1 us
.param ramp_start=1u fast_end=2u slow_end=101u

* fast ramp
* the bias has its own source and 1 ohm so that its current is read alone
vbias_fast bias_fast_source 0 pwl(0 0 {ramp_start} 0 {fast_end} {vdd})
rbias_fast bias_fast_source bias_fast_vdda 1
vbuffer_fast buffer_fast_source 0 pwl(0 0 {ramp_start} 0 {fast_end} {vdd})
rbuffer_fast buffer_fast_source buffer_fast_vdda 1
xbias_fast ibn_fast ibp_fast 0 bias_fast_vdda bias_fast_vdda 0 nikgam_bias
xbuffer_fast in_fast out_fast out_fast ibn_fast ibp_fast in_fast 0 buffer_fast_vdda awake_fast buffer_fast_vdda 0 nikgam_buffer
rin_fast level in_fast 1k
cline_fast out_fast 0 30p

* slow ramp
vbias_slow bias_slow_source 0 pwl(0 0 {ramp_start} 0 {slow_end} {vdd})
rbias_slow bias_slow_source bias_slow_vdda 1
vbuffer_slow buffer_slow_source 0 pwl(0 0 {ramp_start} 0 {slow_end} {vdd})
rbuffer_slow buffer_slow_source buffer_slow_vdda 1
xbias_slow ibn_slow ibp_slow 0 bias_slow_vdda bias_slow_vdda 0 nikgam_bias
xbuffer_slow in_slow out_slow out_slow ibn_slow ibp_slow in_slow 0 buffer_slow_vdda awake_slow buffer_slow_vdda 0 nikgam_buffer
rin_slow level in_slow 1k
cline_slow out_slow 0 30p

* mid-scale input
vlevel level 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bias_fast_source) i(vbias_fast) v(bias_slow_source) i(vbias_slow)
tran 10n 131u 0 50n
wrdata startup.txt v(bias_fast_source) i(vbias_fast) v(bias_slow_source) i(vbias_slow)
.endc
.end
