astgate model: the whole driver at 100 MHz, against which the model's delays are compared
.include benches/driver_fixture.spice

vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

.tran 2p 50n 0 20p

.control
set num_threads=1
save v(vddh) v(in) v(sg)
run
let vddh = v(vddh)
let in = v(in)
let sg = v(sg)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_driver.dat vddh in sg
.endc
.end
