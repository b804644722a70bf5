nikgam buffer saturation margins over the input range
.include ../cells/nikgam_bias.spice
.include ../cells/nikgam_buffer.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1

* unity gain into the data line
vinput source 0 1.5
rinput source inp 1k
xbias ibn ibp 0 vdda vdda vss nikgam_bias
xbuffer inp out out ibn ibp inp 0 vdda awake vdda vss nikgam_buffer
cload out 0 30p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* The probes name schematic devices. Once the buffer is drawn, run this bench with --schematic.
set pmos = ( xbuffer.xmbp xbuffer.xmrn xbuffer.xmrh xbuffer.xmvp xbuffer.xmqp1 xbuffer.xmqp2 xbuffer.xmsn xbuffer.xmt xbuffer.xmp1 xbuffer.xmp2 xbuffer.xmsw xbuffer.xmbl xbuffer.xmcd xbuffer.xmca1 xbuffer.xmca2 xbuffer.xmf1 xbuffer.xmf2 xbuffer.xmc1 xbuffer.xmc2 xbuffer.xmfp xbuffer.xmap xbuffer.xmop xbias.xm3 xbias.xm4 xbias.xm5 )
set nmos = ( xbuffer.xmbn xbuffer.xmvn xbuffer.xmvh xbuffer.xmrp xbuffer.xmsp xbuffer.xmqn1 xbuffer.xmqn2 xbuffer.xmsd xbuffer.xmtn xbuffer.xmcs xbuffer.xmn1 xbuffer.xmn2 xbuffer.xmfn xbuffer.xman xbuffer.xmd1 xbuffer.xmd2 xbuffer.xmm1 xbuffer.xmm2 xbuffer.xmon xbias.xm1 xbias.xm2a xbias.xm6 )
set columns = ( v(inp) v(out) )
foreach device $pmos
  set model = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5
  set columns = ( $columns {$model}[vds] {$model}[vdsat] {$model}[id] )
end
foreach device $nmos
  set model = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5
  set columns = ( $columns {$model}[vds] {$model}[vdsat] {$model}[id] )
end
save $columns

dc vinput 0.3 2.7 0.1
wrdata headroom.txt $columns
.endc

.end
