nikgam buffer loop gain over a fine sweep of the input
.include ../cells/nikgam_bias.spice
.include ../cells/nikgam_buffer.spice

.param cload=30p

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1

* input through the source impedance
* A plain resistor of 76 kohm stands for the largest resistance that sel sees in the channel, the
* tap's Thevenin resistance plus the tap and column gates. The model bench's switch deck at ss_cold,
* the corner with the highest resistors and the weakest gates, reads the real part of the impedance
* at sel at 1 Hz for every code, 73.3 kohm at most (code 49). The largest Thevenin resistance
* (66.6 kohm, a quarter of the string's, code 46) plus the largest gate resistance (8.5 kohm,
* code 50) is 75.1 kohm, rounded up to bound every code.
vinput source 0 0.3
rinput source inp 76k

xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp inn out ibn ibp inp 0 vdda awake vdda vss nikgam_buffer
cload out 0 {cload}

* loop break between out and inn, closed at dc
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 0.3 to 2.7 V in 25 mV steps
let index = 0
while index <= 96
  let level = 0.3 + 0.025 * index
  alter vinput dc = $&level

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let vin_v = 0 * frequency + @vinput[dc]
  set table = loop_{$&index}_v.txt
  wrdata $table v(inn) vin_v

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  set table = loop_{$&index}_i.txt
  wrdata $table i(vprobe)

  let index = index + 1
end
.endc

.end
