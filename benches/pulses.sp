astgate_driver single input pulses from 0.1 ns to 1.5 ns, high and then low

* pulse_sources.spice is written beside this deck by benches/pulse_sweep.py: vpwm at pwm_src, its
* pulses 0.25 ns edges and their widths at the 50 % points, and the stop time
.include benches/driver_fixture.spice
.include pulse_sources.spice

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

.tran 10p {stop} 0 50p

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
wrdata pulses.dat vddh in sg
.endc
.end
