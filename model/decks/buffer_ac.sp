nikgam model: buffer loop gain and input admittance in unity gain at five inputs

vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1
vsense vdda vdda_buffer 0

vinput source 0 dc 1.5 ac 0
rinput source inp 1k

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp inn out ibn ibp inp 0 vdda_buffer awake vdda_buffer vss nikgam_buffer
cload out 0 30p

* loop break between out and inn, closed at dc
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let index = 1
foreach vin 0.3 0.9 1.5 2.1 2.7
  alter vinput dc = $vin
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let vin_v = 0 * frequency + $vin
  wrdata loop_v_$&index v(inn) vin_v
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  wrdata loop_i_$&index i(vprobe)
  alter iprobe acmag = 0
  alter vinput acmag = 1
  ac lin 1 100k 100k
  let iin = -i(vinput)
  wrdata input_$&index v(inp) iin
  alter vinput acmag = 0
  let index = index + 1
end
.endc
.end
