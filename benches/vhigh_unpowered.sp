nikgam channel with the string ends driven while the analog supply is off
.include ../cells/nikgam_channel.spice

* vdda held at 0 for the measurement, then brought up to show the channel recovering
.param window_end=20u ramp_end=30u
vsupply vdd_source 0 pwl(0 0 {window_end} 0 {ramp_end} {vdd})
rsupply vdd_source vdda 1
vlogic vddl_source 0 0
rlogic vddl_source vddl 1
vhigh_source vhigh_drive 0 2.7
rhigh vhigh_drive vhigh 100
vlow_source vlow_drive 0 0.3
rlow vlow_drive vlow 100

* pixel and test inputs held low
vinputs inputs_drive 0 0
rd0 inputs_drive d0 1k
rd1 inputs_drive d1 1k
rd2 inputs_drive d2 1k
rd3 inputs_drive d3 1k
rd4 inputs_drive d4 1k
rd5 inputs_drive d5 1k
rtest inputs_drive test_en 1k
rpd inputs_drive pd 1k

xdut d0 d1 d2 d3 d4 d5 test_en pd vhigh vlow out test vddl vdda 0 nikgam_channel
cline out 0 30p
ctester test 0 100p

* KLU: 10 s of CPU at tt against 17 s with the default sparse solver, the same figures
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_source) i(vhigh_source) i(vsupply)
tran 10n 50u 0 100n
wrdata vhigh_unpowered.txt v(vdd_source) i(vhigh_source) i(vsupply)
.endc
.end
