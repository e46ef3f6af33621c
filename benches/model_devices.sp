astgate model: threshold voltages of the Schmitt input devices

* each device diode-connected, so it stays saturated over the sweep
vdd vddh 0 {vdd}
vn ndrain 0 dc 0
xn ndrain ndrain 0 0 sg13_hv_nmos w=4u l=0.45u
vp pdrain 0 dc 0
xp pdrain pdrain 0 0 sg13_hv_pmos w=2.5u l=0.4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let supply = v(vddh)
set supply = $&supply
dc vn 0 $supply 5m
let vddh = v(vddh)
let vgs = v(ndrain)
let id = -i(vn)
wrdata model_nmos.dat vddh vgs id
dc vp 0 -$supply -5m
let vddh = v(vddh)
let vgs = -v(pdrain)
let id = i(vp)
wrdata model_pmos.dat vddh vgs id
.endc
.end
