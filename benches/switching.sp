astgate_driver switching at 100 MHz into the 2 mm switch
.include benches/driver_fixture.spice

* pwm at 100 MHz, 50 % duty, first edge at 10 ns
vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

.tran 5p 113n 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(pd) v(sg) v(xdut.xcore.pg) v(xdut.xcore.ng)
+ i(vsense_vddh) i(vsense_vddo) i(vsense_vsso) i(vsense_sg)
* output-stage channel currents, summed over the fingers by benches/run_bench.py
* probes: save pch nch
run
let vddh = v(vddh)
let in = v(in)
let pd = v(pd)
let sg = v(sg)
let pg = v(xdut.xcore.pg)
let ng = v(xdut.xcore.ng)
let i_vddh = i(vsense_vddh)
let i_vddo = i(vsense_vddo)
let i_vsso = i(vsense_vsso)
let i_sg = i(vsense_sg)
* probes: let i_pch=pch i_nch=nch
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata switching.dat vddh in pd sg pg ng i_vddh i_vddo i_vsso i_sg i_pch i_nch
.endc
.end
