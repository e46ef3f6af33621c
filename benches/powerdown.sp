astgate_driver power-down and wake with the pwm held low
.include benches/driver_fixture.spice

* pd: start-up reset, armed at 5 ns, asserted at 50 ns, held 1.11 us, released at 1160 ns. The
* current is averaged from 1 us after entry to 5 ns before PD begins to fall for the release, which
* leaves 104.9 ns, over the 100 ns that the measurement asks for.
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0 50n 0 50.25n {vdd} 1160n {vdd} 1160.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

* pwm low throughout, one rising edge 5 ns after the release
vpwm pwm_src 0 pwl(0 0 1165n 0 1165.25n {vdd})

.tran 20p 1175n 0 1n

.control
set num_threads=1
save v(vddh) v(in) v(pd) v(sg) i(vsense_vddh) i(vsense_vddo)
run
let vddh = v(vddh)
let in = v(in)
let pd = v(pd)
let sg = v(sg)
let i_vddh = i(vsense_vddh)
let i_vddo = i(vsense_vddo)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata powerdown.dat vddh in pd sg i_vddh i_vddo
.endc
.end
