astgate thresholds: Schmitt VTH and VTL against VPX, loaded by the power-down control

* ramp sets the slope of the triangle, and the tran stop time below follows it. Against a 1.6 us
* ramp the thresholds move by under 1 mV at 1.4 us, and by up to 2.1 mV at 1.2 us.
.param ramp=1.4u

* tighter truncation control: with the defaults the step stays at its maximum up to the snap of the
* trigger, and about one run in five then stopped with a timestep too small at in_pin. With it the
* step falls under 2 ns some 20 ns ahead of each snap, so the 8 ns maximum binds on the ramp alone.
.option trtol=1 chgtol=1e-16

vdd vddh 0 {vdd}
vin in_src 0 pwl(0 0 10n 0 '10n+ramp' {vdd} '10n+2*ramp' 0)
xrin in_src in_pin 0 rppd w=2u l=0.5u
vvpx vpx_src 0 dc 0
xrvpx vpx_src vpx_pin 0 rppd w=0.5u l=19.2u
vpd pd_src 0 pulse({vdd} 0 5n 0.25n 0.25n 1 2)
xrpd pd_src pd_pin 0 rppd w=2u l=0.5u

xschmitt in_pin vpx_pin hold s vddh 0 astgate_schmitt
xpdctl pd_pin s hold drv clamp vddh 0 astgate_pdctl

* predriver input and clamp gate
xdrvn drv_load drv 0 0 sg13_hv_nmos w=3u l=0.45u
xdrvp drv_load drv vddh vddh sg13_hv_pmos w=5u l=0.4u
xclampn clamp_load clamp 0 0 sg13_hv_nmos w=3u l=0.45u
xclampp clamp_load clamp vddh vddh sg13_hv_pmos w=5u l=0.4u

.control
set num_threads=1
op
let supply = v(vddh)
set supply = $&supply
let half = supply / 2
set half = $&half
set complete = 1

* one triangle for each vpx step of a quarter of vddh
foreach step 0 25 50 75 100
  let vpx_value = $step / 100 * $supply
  alter vvpx dc = vpx_value
  tran 8n 2.85u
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
    set vtl_$step = $&fall_cross
    echo vtl_vpx{$step}_v = $&fall_cross
  else
    set complete = 0
  end
end

* figures only when every crossing was found
if $complete
  compose vth values $vth_0 $vth_25 $vth_50 $vth_75 $vth_100
  compose vtl values $vtl_0 $vtl_25 $vtl_50 $vtl_75 $vtl_100
  let range = $vth_0 - $vth_100
  let headroom = $supply - vecmax(vth)
  let span = vecmax(vtl) - vecmin(vtl)
  echo vth_range_v = $&range
  echo vth_headroom_v = $&headroom
  echo vtl_span_v = $&span
end
.endc
.end
