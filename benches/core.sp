astgate_core switch-gate edges from DRV into the 2 mm switch
.include netlist/astgate_core.spice

* supplies with their sense sources
vvddh vddh_src 0 {vdd}
vsense_vddh vddh_src vddh 0
vsense_vddo vddh_src vddo 0
vsense_vsso vsso 0 0

* drv at 100 MHz, first edge at 10 ns, and clamp released at 5 ns, each through 100 ohm
vdrv drv_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)
xrdrv drv_src drv 0 rppd w=2u l=0.5u
vclamp clamp_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)
xrclamp clamp_src clamp 0 rppd w=2u l=0.5u

xcore drv clamp 0 sg_pin vddh vddo vsso 0 astgate_core

* switch with its drain load on its own supply
vsense_sg sg_pin sg 0
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl vsw_src swd 0 rsil w=1u l=46.3u
vvsw vsw_src 0 {vsw}

.tran 5p 40n 0 50p

.control
set num_threads=1
save v(sg) v(vddh)
run
let low = 0.1 * v(vddh)[0]
let high = 0.9 * v(vddh)[0]
set low = $&low
set high = $&high

* edges of the third cycle, after two to settle
meas tran t_rise trig v(sg) val=$low rise=1 td=30n targ v(sg) val=$high rise=1 td=30n
meas tran t_fall trig v(sg) val=$high fall=1 td=35n targ v(sg) val=$low fall=1 td=35n
let t_rise_ns = t_rise * 1e9
let t_fall_ns = t_fall * 1e9
* let reads > as a redirection to a file, so the comparison is written gt
let t_edge_ns = t_rise_ns gt t_fall_ns ? t_rise_ns : t_fall_ns
echo t_rise_ns = $&t_rise_ns
echo t_fall_ns = $&t_fall_ns
echo t_edge_ns = $&t_edge_ns
.endc
.end
