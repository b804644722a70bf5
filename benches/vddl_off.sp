nikgam channel with the logic supply absent and every level shifter starting in its hazardous state
.include ../cells/nikgam_channel.spice

* vdda, vhigh and vlow up from the start, vddl held at 0
vsupply vdd_source 0 {vdd}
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

* lone string for the reference current
vhigh_lone lone_high_drive 0 2.7
rhigh_lone lone_high_drive lone_high 100
vlow_lone lone_low_drive 0 0.3
rlow_lone lone_low_drive lone_low 100
xlone lone_low lone1 lone2 lone3 lone4 lone5 lone6 lone7 lone8 lone9 lone10 lone11 lone12 lone13 lone14
+ lone15 lone16 lone17 lone18 lone19 lone20 lone21 lone22 lone23 lone24 lone25 lone26 lone27 lone28
+ lone29 lone30 lone31 lone32 lone33 lone34 lone35 lone36 lone37 lone38 lone39 lone40 lone41 lone42
+ lone43 lone44 lone45 lone46 lone47 lone48 lone49 lone50 lone51 lone52 lone53 lone54 lone55 lone56
+ lone57 lone58 lone59 lone60 lone61 lone62 lone_high 0 nikgam_string

* both latch nodes low
* a power-up without mismatch leaves the latches symmetric and harmless, so every shifter is started with
* true and complement high instead, which selects every row unless the detector holds the decoders off
.ic v(xdut.xiface.s0)=0 v(xdut.xiface.s0b)=0 v(xdut.xiface.s1)=0 v(xdut.xiface.s1b)=0
+ v(xdut.xiface.s2)=0 v(xdut.xiface.s2b)=0 v(xdut.xiface.s3)=0 v(xdut.xiface.s3b)=0
+ v(xdut.xiface.s4)=0 v(xdut.xiface.s4b)=0 v(xdut.xiface.s5)=0 v(xdut.xiface.s5b)=0
+ v(xdut.xiface.st)=0 v(xdut.xiface.stb)=0 v(xdut.xiface.spd)=0 v(xdut.xiface.spdb)=0

* gear, because the trapezoidal rule rings in the source currents after the latches switch; KLU
* halves the run against the default sparse solver with the same figures
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_source) v(out) v(vlow) i(vhigh_source) i(vhigh_lone) i(vsupply) v(xdut.xiface.s0) v(xdut.xiface.s0b) v(xdut.xiface.s1)
+ v(xdut.xiface.s1b) v(xdut.xiface.s2) v(xdut.xiface.s2b) v(xdut.xiface.s3) v(xdut.xiface.s3b) v(xdut.xiface.s4)
+ v(xdut.xiface.s4b) v(xdut.xiface.s5) v(xdut.xiface.s5b) v(xdut.xiface.st) v(xdut.xiface.stb)
+ v(xdut.xiface.spd) v(xdut.xiface.spdb)
tran 1n 5u 0 50n
wrdata vddl_off.txt v(vdd_source) v(out) v(vlow) i(vhigh_source) i(vhigh_lone) i(vsupply) v(xdut.xiface.s0) v(xdut.xiface.s0b)
+ v(xdut.xiface.s1) v(xdut.xiface.s1b) v(xdut.xiface.s2) v(xdut.xiface.s2b) v(xdut.xiface.s3)
+ v(xdut.xiface.s3b) v(xdut.xiface.s4) v(xdut.xiface.s4b) v(xdut.xiface.s5) v(xdut.xiface.s5b)
+ v(xdut.xiface.st) v(xdut.xiface.stb) v(xdut.xiface.spd) v(xdut.xiface.spdb)
.endc
.end
