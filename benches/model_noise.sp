astgate model: input-referred noise of the Schmitt at its two thresholds

* model_schmitt_open.spice is written beside this deck by the model bench: the Schmitt with the
* gate of the OUT-driven pMOS of the VPX branch brought out to its own pin FB. With the loop
* closed the threshold is a fold of the transfer curve with no stable operating point, so the
* loop is opened here and IN is biased where S crosses VDDH/2, with FB held as OUT holds it
* before the edge. The solver stays the default one, because KLU breaks .noise.
.include model_schmitt_open.spice

* two 10 kohm rppd in parallel, whose output noise must read 4kT R/2
vrt rt_src 0 dc 1 ac 1
xrt1 rt_src rt 0 rppd w=0.5u l=19.2u
xrt2 rt 0 0 rppd w=0.5u l=19.2u

vdd vddh 0 {vdd}
vin in_src 0 dc 0 ac 1
xrin in_src in_pin 0 rppd w=2u l=0.5u
vvpx vpx_src 0 dc 0
xrvpx vpx_src vpx_pin 0 rppd w=0.5u l=19.2u
* PD low holds HOLD low whatever state the arming latch takes at the operating point
vpd pd_src 0 dc 0
xrpd pd_src pd_pin 0 rppd w=2u l=0.5u
vfb fb 0 dc 0

xschmitt in_pin vpx_pin hold s fb vddh 0 astgate_schmitt_open
xpdctl pd_pin s hold drv clamp vddh 0 astgate_pdctl
xdrvn drv_load drv 0 0 sg13_hv_nmos w=3u l=0.45u
xdrvp drv_load drv vddh vddh sg13_hv_pmos w=5u l=0.4u
xclampn clamp_load clamp 0 0 sg13_hv_nmos w=3u l=0.45u
xclampp clamp_load clamp vddh vddh sg13_hv_pmos w=5u l=0.4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let supply = v(vddh)
set supply = $&supply
let half = supply / 2
set half = $&half
let r_parallel = 1 / (4 * abs(i(vrt)))
echo resistor_parallel_ohm = $&r_parallel

noise v(rt) vrt dec 10 1meg 1g
setplot previous
let resistor_noise = onoise_spectrum
wrdata model_noise_resistor.dat resistor_noise

* FB low holds the branch on, as OUT does on a rising input, and FB high holds it off
alter vfb dc = 0
dc vin 0 $supply 1m
let trip = -1
meas dc trip find v(in_src) when v(s)=$half cross=1
if trip > 0
  echo trip_rise = $&trip
  alter vin dc = trip
  op
  echo out_at_trip_rise = $&v(s)
  noise v(s) vin dec 20 1meg 10g
  setplot previous
  let input_noise = inoise_spectrum
  wrdata model_noise_rise.dat input_noise
end

alter vfb dc = $supply
dc vin 0 $supply 1m
let trip = -1
meas dc trip find v(in_src) when v(s)=$half cross=1
if trip > 0
  echo trip_fall = $&trip
  alter vin dc = trip
  op
  echo out_at_trip_fall = $&v(s)
  noise v(s) vin dec 20 1meg 10g
  setplot previous
  let input_noise = inoise_spectrum
  wrdata model_noise_fall.dat input_noise
end
.endc
.end
