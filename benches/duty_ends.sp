astgate_driver at the ends of the duty range: 1 ns pulses of 10 % and 90 % duty at 100 MHz, VPX at 0 and at VDDH
.include benches/driver_fixture.spice

* pwm at 100 MHz: 1 ns high pulses (10 % duty) from 10 ns, then 1 ns low pulses (90 % duty) from
* 59 ns, each pulse 1 ns wide at its 50 % points with 0.25 ns edges
.param edge=0.25n
vpwm pwm_src 0 pwl(0 0
+ '10n-edge/2' 0 '10n+edge/2' {vdd} '11n-edge/2' {vdd} '11n+edge/2' 0
+ '20n-edge/2' 0 '20n+edge/2' {vdd} '21n-edge/2' {vdd} '21n+edge/2' 0
+ '30n-edge/2' 0 '30n+edge/2' {vdd} '31n-edge/2' {vdd} '31n+edge/2' 0
+ '40n-edge/2' 0 '40n+edge/2' {vdd} '41n-edge/2' {vdd} '41n+edge/2' 0
+ '50n-edge/2' 0 '50n+edge/2' {vdd}
+ '59n-edge/2' {vdd} '59n+edge/2' 0 '60n-edge/2' 0 '60n+edge/2' {vdd}
+ '69n-edge/2' {vdd} '69n+edge/2' 0 '70n-edge/2' 0 '70n+edge/2' {vdd}
+ '79n-edge/2' {vdd} '79n+edge/2' 0 '80n-edge/2' 0 '80n+edge/2' {vdd}
+ '89n-edge/2' {vdd} '89n+edge/2' 0 '90n-edge/2' 0 '90n+edge/2' {vdd})

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* slow tied low: the specified full-strength mode
vslow slow_src 0 0

.control
set num_threads=1
save v(vddh) v(in) v(sg) i(vsense_sg)
* output-stage channel currents, summed over the fingers by benches/duty_ends.py
* probes: save pch nch clamp

* one run with vpx at 0, the fixture's value, then one with vpx at vddh, each through 10 kohm
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach step 0 100
  if $step > 0
    alter vvpx dc = $supply
  end
  tran 10p 97n
  let supply = v(vddh)[0]
  set supply = $&supply
  let vddh = v(vddh)
  let in = v(in)
  let sg = v(sg)
  let i_sg = i(vsense_sg)
* probes: let i_pch=pch i_nch=nch i_clamp=clamp
  wrdata duty_ends_vpx{$step}.dat vddh in sg i_sg i_pch i_nch i_clamp
end
.endc
.end
