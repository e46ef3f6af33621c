astgate_driver slow toggled at ten phases of the 100 MHz pwm cycle
.include benches/driver_fixture.spice

* pwm at 100 MHz, 50 % duty, first edge at 10 ns
vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow changes in cycles 2, 4 and so on to 40, rising then falling at each phase in turn: 1.1 ns
* to 2.1 ns after the pwm's rising edge starts and 6.1 ns to 7.1 ns after, in 0.25 ns steps. SG
* edges span from about 1.0 ns (ff_cold, SLOW low) to 3.0 ns (ss_hot, SLOW high) after the pwm
* edge, so several changes fall inside an SG edge at every corner.
vslow slow_src 0 pwl(0 0 30.975n 0 31.225n {vdd} 50.975n {vdd} 51.225n 0 71.225n 0 71.475n {vdd}
+ 91.225n {vdd} 91.475n 0 111.475n 0 111.725n {vdd} 131.475n {vdd} 131.725n 0
+ 151.725n 0 151.975n {vdd} 171.725n {vdd} 171.975n 0 191.975n 0 192.225n {vdd}
+ 211.975n {vdd} 212.225n 0 235.975n 0 236.225n {vdd} 255.975n {vdd} 256.225n 0
+ 276.225n 0 276.475n {vdd} 296.225n {vdd} 296.475n 0 316.475n 0 316.725n {vdd}
+ 336.475n {vdd} 336.725n 0 356.725n 0 356.975n {vdd} 376.725n {vdd} 376.975n 0
+ 396.975n 0 397.225n {vdd} 416.975n {vdd} 417.225n 0)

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
