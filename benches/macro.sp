astgate_driver macro extracted from its top cell, switching at 100 MHz into the 2 mm switch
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
save v(vddh) v(in) v(sg)
run
let half = v(vddh)[0] / 2
set half = $&half
let worst_rise = 0
let worst_fall = 0
set complete = 1

* two cycles to settle, then eight measured; a measure that fails leaves its -1 behind
foreach cycle 3 4 5 6 7 8 9 10
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(in) val=$half rise=$cycle targ v(sg) val=$half rise=$cycle
  meas tran fall_delay trig v(in) val=$half fall=$cycle targ v(sg) val=$half fall=$cycle
  if rise_delay > 0 & rise_delay < 5n & fall_delay > 0 & fall_delay < 5n
    let worst_rise = rise_delay gt worst_rise ? rise_delay : worst_rise
    let worst_fall = fall_delay gt worst_fall ? fall_delay : worst_fall
  else
    set complete = 0
  end
end

* figures only when every edge was found within half a period; let reads > as a redirection, so
* the comparisons in let are written gt
if $complete
  let tpd_rise_ns = worst_rise * 1e9
  let tpd_fall_ns = worst_fall * 1e9
  let tpd_ns = tpd_rise_ns gt tpd_fall_ns ? tpd_rise_ns : tpd_fall_ns
  echo tpd_rise_ns = $&tpd_rise_ns
  echo tpd_fall_ns = $&tpd_fall_ns
  echo tpd_ns = $&tpd_ns
end
.endc
.end
