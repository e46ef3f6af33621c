astgate model: Schmitt VTH and VTL at eleven VPX steps, loaded by the power-down control

* the slow triangle of the thresholds bench, so the fitted law sees the same thresholds
.param ramp=1.4u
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

foreach step 0 10 20 30 40 50 60 70 80 90 100
  let vpx_value = $step / 100 * $supply
  alter vvpx dc = vpx_value
  tran 8n 2.85u
  let rise_cross = -1
  let fall_cross = -1
  meas tran rise_cross find v(in_pin) when v(s)=$half rise=1 td=8n
  meas tran fall_cross find v(in_pin) when v(s)=$half fall=1 td=8n
  if rise_cross > 0
    echo vth_vpx{$step} = $&rise_cross
  end
  if fall_cross > 0
    echo vtl_vpx{$step} = $&fall_cross
  end
end
.endc
.end
