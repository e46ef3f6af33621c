astgate_driver slow toggled at ten phases of the 100 MHz pwm cycle
.include benches/slow_fixture.spice

* pwm at 100 MHz, 50 % duty, first edge at 10 ns
vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow changes in cycles 2, 4 and so on to 40, rising then falling at each phase in turn: 1.0 ns
* to 2.0 ns after the pwm's rising edge starts and 6.0 ns to 7.0 ns after, in 0.25 ns steps. SG
* crosses VDDH/2 about 1.0 ns to 1.8 ns after each IN edge, so several changes fall inside its
* edges at every corner.
vslow slow_src 0 pwl(0 0 30.875n 0 31.125n {vdd} 50.875n {vdd} 51.125n 0 71.125n 0 71.375n {vdd}
+ 91.125n {vdd} 91.375n 0 111.375n 0 111.625n {vdd} 131.375n {vdd} 131.625n 0
+ 151.625n 0 151.875n {vdd} 171.625n {vdd} 171.875n 0 191.875n 0 192.125n {vdd}
+ 211.875n {vdd} 212.125n 0 235.875n 0 236.125n {vdd} 255.875n {vdd} 256.125n 0
+ 276.125n 0 276.375n {vdd} 296.125n {vdd} 296.375n 0 316.375n 0 316.625n {vdd}
+ 336.375n {vdd} 336.625n 0 356.625n 0 356.875n {vdd} 376.625n {vdd} 376.875n 0
+ 396.875n 0 397.125n {vdd} 416.875n {vdd} 417.125n 0)

* the cycle after the last change ends with the pwm edge at 430 ns
.tran 5p 433n 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(slow) v(sg) i(vsense_sg)
* output-stage channel currents of both segments, summed over the fingers by benches/run_bench.py
* probes: save pch nch
run
let vddh = v(vddh)
let in = v(in)
let slow = v(slow)
let sg = v(sg)
let i_sg = i(vsense_sg)
* probes: let i_pch=pch i_nch=nch
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata slow_toggle.dat vddh in slow sg i_sg i_pch i_nch
.endc
.end
