* headroom: device margins and OTA2's current share, schematic only
* =============================================================================
* headroom.sp              vds - vdsat by group, OTA2 share at 1 MHz
* =============================================================================

* Device probes need the schematic's names, so this deck is run by make sim
* on the schematic view only and is not a sign-off bench.
.param vdd = 1.8 vcm = 1.2 ibe = 100e-6
.include spice/gigota_core.spice
.include spice/gigota.spice

* supplies and bias currents
vdd  vdd  0 {vdd}
vcm  vcm  0 {vcm}
ibe  vdd  ibe  {ibe}
iref vdd  iref 10u

* untrimmed code 12 (01100)
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* 100 mV peak differential from 500 ohm, outputs into sources at VCM
vip ip0 vcm sin(0  0.05 1meg)
vin in0 vcm sin(0 -0.05 1meg)
rip ip0 inp 500
rin in0 inn 500
vop outp vcm 0
von outn vcm 0

xdut inp inn outp outn vcm ibe iref t4 t3 t2 t1 t0 pcmfb vdd 0 gigota

.control
op

* smallest vds - vdsat in each group

* CM amplifiers
let margin = 10
foreach device xcore.xota2.xmaa.msky130_fd_pr__nfet_01v8_lvt xcore.xota2.xmab.msky130_fd_pr__nfet_01v8_lvt xcore.xota2.xmat.msky130_fd_pr__nfet_01v8 xcore.xota2.xmapa.msky130_fd_pr__pfet_01v8_lvt xcore.xota2.xmapb.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmaa.msky130_fd_pr__nfet_01v8_lvt xcore.xcmfb.xmab.msky130_fd_pr__nfet_01v8_lvt xcore.xcmfb.xmat.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmapa.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmapb.msky130_fd_pr__pfet_01v8_lvt
  let m = abs(@m.xdut.xopen.{$device}[vds]) - abs(@m.xdut.xopen.{$device}[vdsat])
  if m < margin
    let margin = m
  end
end
let amp_headroom_mv = 1000 * margin
echo "amp_headroom_mv = $&amp_headroom_mv"

* PMOS loads
let margin = 10
foreach device xcore.xota1.xmpa.msky130_fd_pr__pfet_01v8_lvt xcore.xota1.xmpb.msky130_fd_pr__pfet_01v8_lvt xcore.xota1.xmsa.msky130_fd_pr__pfet_01v8_lvt xcore.xota1.xmsb.msky130_fd_pr__pfet_01v8_lvt xcore.xota2.xmpa.msky130_fd_pr__pfet_01v8_lvt xcore.xota2.xmpb.msky130_fd_pr__pfet_01v8_lvt xcore.xota3.xmpa.msky130_fd_pr__pfet_01v8_lvt xcore.xota3.xmpb.msky130_fd_pr__pfet_01v8_lvt
  let m = abs(@m.xdut.xopen.{$device}[vds]) - abs(@m.xdut.xopen.{$device}[vdsat])
  if m < margin
    let margin = m
  end
end
let load_headroom_mv = 1000 * margin
echo "load_headroom_mv = $&load_headroom_mv"

* pairs and drain cascodes
let margin = 10
foreach device xcore.xota1.xm1a.msky130_fd_pr__nfet_01v8_lvt xcore.xota1.xm1b.msky130_fd_pr__nfet_01v8_lvt xcore.xota1.xmca.msky130_fd_pr__nfet_01v8_lvt xcore.xota1.xmcb.msky130_fd_pr__nfet_01v8_lvt xcore.xota3.xm3a.msky130_fd_pr__nfet_01v8_lvt xcore.xota3.xm3b.msky130_fd_pr__nfet_01v8_lvt xcore.xota3.xmca.msky130_fd_pr__nfet_01v8_lvt xcore.xota3.xmcb.msky130_fd_pr__nfet_01v8_lvt
  let m = abs(@m.xdut.xopen.{$device}[vds]) - abs(@m.xdut.xopen.{$device}[vdsat])
  if m < margin
    let margin = m
  end
end
let pair_headroom_mv = 1000 * margin
echo "pair_headroom_mv = $&pair_headroom_mv"

* tails and their cascodes
let margin = 10
foreach device xcore.xota1.xmtc.msky130_fd_pr__nfet_01v8 xcore.xota1.xmtb.msky130_fd_pr__nfet_01v8 xcore.xota3.xmtc.msky130_fd_pr__nfet_01v8 xcore.xota3.xmtb.msky130_fd_pr__nfet_01v8
  let m = abs(@m.xdut.xopen.{$device}[vds]) - abs(@m.xdut.xopen.{$device}[vdsat])
  if m < margin
    let margin = m
  end
end
let tail_headroom_mv = 1000 * margin
echo "tail_headroom_mv = $&tail_headroom_mv"

* bias mirror
let margin = 10
foreach device xbias.xmci.msky130_fd_pr__nfet_01v8 xbias.xmbi.msky130_fd_pr__nfet_01v8 xbias.xmcp.msky130_fd_pr__nfet_01v8 xbias.xmbp.msky130_fd_pr__nfet_01v8 xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt
  let m = abs(@m.xdut.xopen.{$device}[vds]) - abs(@m.xdut.xopen.{$device}[vdsat])
  if m < margin
    let margin = m
  end
end
let bias_headroom_mv = 1000 * margin
echo "bias_headroom_mv = $&bias_headroom_mv"

* OTA2's peak current share at the THD point
save @m.xdut.xopen.xcore.xota2.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xopen.xcore.xota2.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 3u 0 2n
let ida = @m.xdut.xopen.xcore.xota2.xm2a.msky130_fd_pr__nfet_01v8_lvt[id]
let idb = @m.xdut.xopen.xcore.xota2.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]
let share = abs(ida - idb) / (ida + idb)
meas tran ota2_peak_ratio max share from = 1u to = 3u
echo "ota2_peak_ratio = $&ota2_peak_ratio"
.endc
.end
