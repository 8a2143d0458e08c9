* bias_cell: tail copy ratio of the bias cell alone
* =============================================================================
* bias_cell.sp             OTA1 tail copy over I_BE, bias cell alone
* =============================================================================

.param vdd = 1.8 ibe = 50e-6
.option reltol = 1e-6 abstol = 1e-14
.csparam tuning = {ibe}

* -----------------------------------------------------------------------------
* Supply and tuning current
* -----------------------------------------------------------------------------
vdd  vdd  0    {vdd}
ibe  vdd  ibe  {ibe}

* -----------------------------------------------------------------------------
* NREF from six 8/16 diodes at 10 uA, as the trim cell's input leg
* -----------------------------------------------------------------------------
iref vdd  nref 10u
xmr0 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr3 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr4 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr5 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Copy of OTA1's cascoded tail, drain held at VDD
* -----------------------------------------------------------------------------
* The kit's ss and ff models shift a device written with nf by up to 0.8 %
* less in current than the same fingers written apart. The tail is written as
* eleven devices, as the drawn core and this cell extract.
xmtb0  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb1  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb2  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb3  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb4  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb5  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb6  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb7  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb8  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb9  tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtb10 tail tailg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtc   top  ibe tail 0 sky130_fd_pr__nfet_01v8 w=440 l=0.5 nf=22 ad=63.8 as=69.6 pd=446.38 ps=486.96
vtail vdd top 0

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xbias ibe nref tailg pload nbias vdd 0 gigota_bias

.control
op
let tail_ratio = i(vtail) / tuning
echo "tail_ratio = $&tail_ratio"
.endc
.end
