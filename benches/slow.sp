astgate_driver slow-edge mode at 100 MHz into the 2 mm switch
.include benches/driver_fixture.spice

* pwm at 100 MHz, 50 % duty, first edge at 10 ns
vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow raised at 68.5 ns, in the low half of cycle 5 once SG has settled low; cycles 0 to 4 run
* with slow low and 6 to 10 with slow high, the first two of each left to settle
vslow slow_src 0 pwl(0 0 68.375n 0 68.625n {vdd})

.tran 5p 123n 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(slow) v(sg) i(vsense_vddh) i(vsense_vddo) i(vsense_sg)
* output-stage channel currents of both segments, summed over the fingers by benches/run_bench.py
* probes: save pch nch
run
let vddh = v(vddh)
let in = v(in)
let slow = v(slow)
let sg = v(sg)
let i_vddh = i(vsense_vddh)
let i_vddo = i(vsense_vddo)
let i_sg = i(vsense_sg)
* probes: let i_pch=pch i_nch=nch
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata slow.dat vddh in slow sg i_vddh i_vddo i_sg i_pch i_nch
.endc
.end
