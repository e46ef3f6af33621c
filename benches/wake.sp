astgate_driver wake and power-down entry against the pwm
.include benches/driver_fixture.spice

* pwm: a long high, one 50 % pulse, a high with pd asserted, then 10 % and 90 % duty at 100 MHz
vpwm pwm_src 0 pwl(0 0 20n 0 20.25n {vdd} 45n {vdd} 45.25n 0 50n 0 50.25n {vdd} 55n {vdd} 55.25n
+ 0 58n 0 58.25n {vdd} 68n {vdd} 68.25n 0 70n 0 70.25n {vdd} 71n {vdd} 71.25n 0 80n 0 80.25n
+ {vdd} 81n {vdd} 81.25n 0 90n 0 90.25n {vdd} 91n {vdd} 91.25n 0 100n 0 100.25n {vdd} 101n {vdd}
+ 101.25n 0 110n 0 110.25n {vdd} 111n {vdd} 111.25n 0 120n 0 120.25n {vdd} 121n {vdd} 121.25n 0
+ 140n 0 140.25n {vdd} 149n {vdd} 149.25n 0 150n 0 150.25n {vdd} 159n {vdd} 159.25n 0 160n 0
+ 160.25n {vdd} 169n {vdd} 169.25n 0 170n 0 170.25n {vdd} 179n {vdd} 179.25n 0 180n 0 180.25n
+ {vdd} 189n {vdd} 189.25n 0 190n 0 190.25n {vdd} 199n {vdd} 199.25n 0)

* pd: released during a pwm high (30 ns), asserted during a high (62 ns), released inside a
* 10 % pulse (100.5 ns), asserted (130 ns), released inside a 90 % pulse (164 ns)
vpd pd_src 0 pwl(0 {vdd} 30n {vdd} 30.25n 0 62n 0 62.25n {vdd} 100.5n {vdd} 100.75n 0
+ 130n 0 130.25n {vdd} 164n {vdd} 164.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

.tran 10p 212n 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(pd) v(sg)
* output-stage channel currents, summed over the fingers by benches/run_bench.py
* probes: save pch clamp
run
let vddh = v(vddh)
let in = v(in)
let pd = v(pd)
let sg = v(sg)
* probes: let i_pch=pch i_clamp=clamp
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.dat vddh in pd sg i_pch i_clamp
.endc
.end
