astgate model: the whole driver at 100 MHz, against which the model's delays are compared
.include benches/driver_fixture.spice

vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

* a second driver on the same sources with SLOW high, each pin through its own resistor
xrin_slow pwm_src in_slow 0 rppd w=2u l=0.5u
xrpd_slow pd_src pd_slow 0 rppd w=2u l=0.5u
xrslow_hi vddh slow_hi 0 rppd w=2u l=0.5u
xdut_slow in_slow vpx pd_slow slow_hi sg_slow vddh vddo vsso 0 astgate_driver
xsw_slow swd_slow sg_slow 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl_slow vsw_src swd_slow 0 rsil w=1u l=46.3u

.tran 2p 50n 0 20p

.control
set num_threads=1
save v(vddh) v(in) v(sg) v(in_slow) v(sg_slow)
run
let vddh = v(vddh)
let in = v(in)
let sg = v(sg)
let in_slow = v(in_slow)
let sg_slow = v(sg_slow)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_driver.dat vddh in sg in_slow sg_slow
.endc
.end
