astgate_pdctl S to DRV delay and one power-down and wake, on the core's input gates

vvddh vddh 0 {vdd}

* pd: start-up reset to 5 ns, asserted at 22 ns while S is high, released at 29 ns while S is
* still high, so the latch must wait for the low of S at 32 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 22n 0 22.2n {vdd} 29n {vdd} 29.2n 0)
xrpd pd_src pd 0 rppd w=2u l=0.5u

* s: edges of 0.2 ns at 10, 15, 20, 25, 27, 32 and 35 ns
vs s_src 0 pwl(0 0 10n 0 10.2n {vdd} 15n {vdd} 15.2n 0 20n 0 20.2n {vdd} 25n {vdd} 25.2n 0
+ 27n 0 27.2n {vdd} 32n {vdd} 32.2n 0 35n 0 35.2n {vdd})
xrs s_src s 0 rppd w=2u l=0.5u

xdut pd s hold drv clamp vddh 0 astgate_pdctl

* DRV into the input gates of both predriver chains, CLAMP into the gates of the nog's clamp
* inverter
xpre_p1 pan drv vddh vddh sg13_hv_pmos w=3u l=0.4u ng=1
xpre_n2 pan drv 0 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
xpre_p5 nbn drv vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1
xpre_n6 nbn drv 0 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
xnog_p13 armed clamp vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1
xnog_n14 armed clamp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* HOLD into the two gates of the Schmitt's input stage that it drives
xsch_m1 sch_a hold vddh vddh sg13_hv_pmos w=15u l=0.4u ng=2
xsch_m6 sch_x hold 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.tran 2p 38n 0 10p

.control
set num_threads=1
save v(vddh) v(s) v(pd) v(drv) v(clamp) v(hold)
run
let vddh = v(vddh)[0]
let half = 0.5 * vddh
set half = $&half

* a failed measure leaves its vector as it was, so each starts at -99 and any left there stops
* the figures from printing
let t_rise = -99
let t_fall = -99
let t_drv_off = -99
let t_hold_on = -99
meas tran t_rise trig v(s) val=$half rise=1 td=9n targ v(drv) val=$half rise=1 td=9n
meas tran t_fall trig v(s) val=$half fall=1 td=14n targ v(drv) val=$half fall=1 td=14n
meas tran t_drv_off when v(drv)=$half fall=1 td=21n
meas tran t_hold_on when v(hold)=$half rise=1 td=21n


* outputs at fixed times: reset (4.5 ns), armed by the release (8 ns), S high (13 ns), reset held
* through an S pulse (28.5 ns), released while S is high (31.5 ns), armed by the low of S
* (34.5 ns) and S high again (37.5 ns)
let drv_low_4p5 = -99
let clamp_high_4p5 = -99
let hold_high_4p5 = -99
let clamp_low_8 = -99
let hold_low_8 = -99
let drv_high_13 = -99
let drv_low_28p5 = -99
let drv_low_31p5 = -99
let clamp_high_31p5 = -99
let clamp_low_34p5 = -99
let hold_low_34p5 = -99
let drv_high_37p5 = -99
meas tran drv_low_4p5 find v(drv) at=4.5n
meas tran clamp_high_4p5 find v(clamp) at=4.5n
meas tran hold_high_4p5 find v(hold) at=4.5n
meas tran clamp_low_8 find v(clamp) at=8n
meas tran hold_low_8 find v(hold) at=8n
meas tran drv_high_13 find v(drv) at=13n
meas tran drv_low_28p5 find v(drv) at=28.5n
meas tran drv_low_31p5 find v(drv) at=31.5n
meas tran clamp_high_31p5 find v(clamp) at=31.5n
meas tran clamp_low_34p5 find v(clamp) at=34.5n
meas tran hold_low_34p5 find v(hold) at=34.5n
meas tran drv_high_37p5 find v(drv) at=37.5n

let low = 0.1 * vddh
let high = 0.9 * vddh
let measured = (t_rise gt 0) * (t_fall gt 0) * (t_drv_off gt 0) * (t_hold_on gt 0)
let function_errors = t_drv_off ge t_hold_on
let measured = measured * (drv_low_4p5 gt -9)
let function_errors = function_errors + (drv_low_4p5 ge low)
let measured = measured * (clamp_high_4p5 gt -9)
let function_errors = function_errors + (clamp_high_4p5 le high)
let measured = measured * (hold_high_4p5 gt -9)
let function_errors = function_errors + (hold_high_4p5 le high)
let measured = measured * (clamp_low_8 gt -9)
let function_errors = function_errors + (clamp_low_8 ge low)
let measured = measured * (hold_low_8 gt -9)
let function_errors = function_errors + (hold_low_8 ge low)
let measured = measured * (drv_high_13 gt -9)
let function_errors = function_errors + (drv_high_13 le high)
let measured = measured * (drv_low_28p5 gt -9)
let function_errors = function_errors + (drv_low_28p5 ge low)
let measured = measured * (drv_low_31p5 gt -9)
let function_errors = function_errors + (drv_low_31p5 ge low)
let measured = measured * (clamp_high_31p5 gt -9)
let function_errors = function_errors + (clamp_high_31p5 le high)
let measured = measured * (clamp_low_34p5 gt -9)
let function_errors = function_errors + (clamp_low_34p5 ge low)
let measured = measured * (hold_low_34p5 gt -9)
let function_errors = function_errors + (hold_low_34p5 ge low)
let measured = measured * (drv_high_37p5 gt -9)
let function_errors = function_errors + (drv_high_37p5 le high)

if measured
  let t_rise_ns = t_rise * 1e9
  let t_fall_ns = t_fall * 1e9
  let t_delay_ns = t_rise_ns gt t_fall_ns ? t_rise_ns : t_fall_ns
  echo t_rise_ns = $&t_rise_ns
  echo t_fall_ns = $&t_fall_ns
  echo t_delay_ns = $&t_delay_ns
  echo function_errors = $&function_errors
end
.endc
.end
