nikgam channel output noise at code 46
.include ../cells/nikgam_channel.spice
.include fixture.sp

* code 46 held
vd0 d0_drive 0 0
vd1 d1_drive 0 {vddl}
vd2 d2_drive 0 {vddl}
vd3 d3_drive 0 {vddl}
vd4 d4_drive 0 0
vd5 d5_drive 0 {vddl}
vtest test_en_drive 0 dc 0
vpd pd_drive 0 0
* current into TEST for the resistance of the two on gates, zero during the noise run
itest 0 test dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vddl)
set level = "$&level"

alter @vhigh_source[acmag] = 1
ac dec 20 1 1meg
wrdata noise_ac.txt v(out)

noise v(out) vhigh_source dec 20 1 1meg 1
setplot noise1
let density_out = onoise_spectrum
wrdata noise_density.txt density_out
* every device's share by name, because an extracted switch array numbers its devices anew
setplot noise2
print all > noise_all.txt

* the gates of code 46 in series: test gate on, then 0.1 uA into TEST, read from sel to tap 46
alter vtest dc = $level
op
let idle = v(xdut.sel) - v(xdut.t46)
set idle = "$&idle"
alter itest dc = 100n
op
let resistance = (v(xdut.sel) - v(xdut.t46) - $idle) / 100n
wrdata noise_switch.txt resistance
.endc
.end
