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
vtest test_en_drive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on switches of code 46: tap 46 in odd row 5 lands on column line 1
op
let tap_n = @m.xdut.xswitch.xtap46.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let tap_p = @m.xdut.xswitch.xtap46.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let column_n = @m.xdut.xswitch.xcolumn1.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let column_p = @m.xdut.xswitch.xcolumn1.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
wrdata noise_switch.txt tap_n tap_p column_n column_p

alter @vhigh_source[acmag] = 1
ac dec 20 1 1meg
wrdata noise_ac.txt v(out)

noise v(out) vhigh_source dec 20 1 1meg 1
setplot noise1
let density_out = onoise_spectrum
let density_tap_n = onoise.m.xdut.xswitch.xtap46.xn.msky130_fd_pr__nfet_g5v0d10v5
let density_tap_p = onoise.m.xdut.xswitch.xtap46.xp.msky130_fd_pr__pfet_g5v0d10v5
let density_column_n = onoise.m.xdut.xswitch.xcolumn1.xn.msky130_fd_pr__nfet_g5v0d10v5
let density_column_p = onoise.m.xdut.xswitch.xcolumn1.xp.msky130_fd_pr__pfet_g5v0d10v5
wrdata noise_density.txt density_out density_tap_n density_tap_p density_column_n density_column_p
setplot noise2
let noise_out = onoise_total
let noise_tap_n = onoise_total.m.xdut.xswitch.xtap46.xn.msky130_fd_pr__nfet_g5v0d10v5
let noise_tap_p = onoise_total.m.xdut.xswitch.xtap46.xp.msky130_fd_pr__pfet_g5v0d10v5
let noise_column_n = onoise_total.m.xdut.xswitch.xcolumn1.xn.msky130_fd_pr__nfet_g5v0d10v5
let noise_column_p = onoise_total.m.xdut.xswitch.xcolumn1.xp.msky130_fd_pr__pfet_g5v0d10v5
wrdata noise_total.txt noise_out noise_tap_n noise_tap_p noise_column_n noise_column_p
.endc
.end
