nikgam buffer loop gain in unity-gain feedback
.include ../cells/nikgam_bias.spice
.include ../cells/nikgam_buffer.spice

.param vin=1.5 cload=30p

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1

* input through the source impedance
vinput source 0 {vin}
rinput source inp 1k

xbias ibn ibp vdda vss nikgam_bias
xbuffer inp inn out ibn ibp vdda vss nikgam_buffer
cload out 0 {cload}

* loop break between out and inn, closed at dc
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac dec 20 1 1g
let vin_v = 0 * frequency + @vinput[dc]
wrdata loop_1_v.txt v(inn) vin_v

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
wrdata loop_1_i.txt i(vprobe)
.endc

.end
