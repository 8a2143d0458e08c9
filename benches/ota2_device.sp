* ota2_device: gm exponent and capacitance of OTA2's diode device
* =============================================================================
* ota2_device.sp           OTA2 pair device as a diode, sizing bench
* =============================================================================
* One nfet_01v8_lvt diode from a current source, source at 0.45 V and body at
* 0 V. VGS against current goes to deviceK.dat for the fit in
* ota2_device_post.tcl. The AC conductance either side of 26 and 52 uA comes
* from the model's own derivatives and checks that fit.

.param wdev = 3.2 ldev = 1 idev = 36u

* The exponent is a second derivative of VGS, so the solution must be far
* tighter than the defaults. vntol would otherwise set the error on VGS.
.option reltol = 1e-7 vntol = 1e-12 abstol = 1e-15

vs   s 0 0.45
idev 0 d dc {idev} ac 1

* two fingers, the drain the shared middle diffusion
xdut d d s 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l={ldev} nf=2
+ ad={0.29*wdev/2} as={0.29*wdev} pd={wdev+0.58} ps={2*(wdev+0.58)}
+ nrd={0.14/wdev} nrs={0.14/wdev} sa=0 sb=0 sd=0

.control
set wr_singlescale
set numdgt = 15

* W and L in um: today's 3.2/1, its W/L at longer L, lower densities
set widths  = ( 3.2 4.8 6.4 8   9.6 4.8 9.6 12.8 )
set lengths = ( 1   1.5 2   2.5 3   1   2   3    )

foreach k 1 2 3 4 5 6 7 8
  alterparam wdev = $widths[$k]
  alterparam ldev = $lengths[$k]
  reset

  * VGS against current
  dc idev 10u 80u 0.25u
  let vgs = v(d) - 0.45
  wrdata device{$k}.dat vgs

  * operating point at idev
  op
  let vgs = v(d) - 0.45

  * The cgs and cgd probes hold the intrinsic parts only, so the overlaps
  * are added from cgso and cgdo.
  let intrinsic = -@m.xdut.msky130_fd_pr__nfet_01v8_lvt[cgs] - @m.xdut.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let overlap = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  let cgsd = intrinsic + overlap
  set point = "$&vgs $&cgsd"

  * Node capacitance of the diode. Cgd is shorted here, as it is in OTA2.
  ac lin 1 1meg 1meg
  let cnode = imag(1 / v(d)) / (2 * pi * 1meg)

  echo "device $k $widths[$k]/$lengths[$k] $point $&cnode"

  * conductance check, 2 % either side
  foreach current 25.49e-6 26.52e-6 50.98e-6 53.04e-6
    alter idev dc = $current
    ac lin 1 1meg 1meg
    let conductance = real(1 / v(d))
    echo "check $k $current $&conductance"
  end
end
.endc
.end
