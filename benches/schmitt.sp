astgate schmitt: VTH and VTL of the drawn Schmitt alone, VPX at 0 and at VDDH

* ramp sets the slope of the triangle, and the tran stop time below follows it
.param ramp=1.6u

* tighter truncation control, as in the thresholds bench: with the defaults the step stays at
* its maximum up to the snap of the trigger
.option trtol=1 chgtol=1e-16

vdd vddh 0 {vdd}
vin in_src 0 pwl(0 0 10n 0 '10n+ramp' {vdd} '10n+2*ramp' 0)
xrin in_src in_pin 0 rppd w=2u l=0.5u
vvpx vpx_src 0 dc 0
xrvpx vpx_src vpx_pin 0 rppd w=0.5u l=19.2u

xschmitt in_pin vpx_pin 0 s vddh 0 astgate_schmitt

* the gates of pdctl on S: the arming latch's set pair and the first stage of the DRV path
xsetp set_load s vddh vddh sg13_hv_pmos w=2u l=0.4u
xsetn set_load s 0 0 sg13_hv_nmos w=1u l=0.45u
xdrvp drv_load s vddh vddh sg13_hv_pmos w=5u l=0.4u
xdrvn drv_load s 0 0 sg13_hv_nmos w=6u l=0.45u

.control
set num_threads=1
op
let supply = v(vddh)
set supply = $&supply
let half = supply / 2
set half = $&half
set complete = 1

* one triangle with vpx at 0 and one with vpx at vddh
foreach step 0 100
  let vpx_value = $step / 100 * $supply
  alter vvpx dc = vpx_value
  tran 2n 3.25u
  let rise_cross = -1
  let fall_cross = -1
  meas tran rise_cross find v(in_pin) when v(s)=$half rise=1 td=8n
  meas tran fall_cross find v(in_pin) when v(s)=$half fall=1 td=8n
  if rise_cross > 0
    set vth_$step = $&rise_cross
    echo vth_vpx{$step}_v = $&rise_cross
  else
    set complete = 0
  end
  if fall_cross > 0
    echo vtl_vpx{$step}_v = $&fall_cross
  else
    set complete = 0
  end
end

* the range only when both rising crossings were found
if $complete
  let range = $vth_0 - $vth_100
  echo vth_range_v = $&range
end
.endc
.end
