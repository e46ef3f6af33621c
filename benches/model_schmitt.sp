astgate model: Schmitt delay against the input edge, loaded by the power-down control

* one copy for each input edge; source, VPX and PD resistors as in the driver fixture
.subckt schmitt_stage in_src pd_src vddh
xrin in_src in_pin 0 rppd w=2u l=0.5u
vsense in_pin in 0
xrvpx 0 vpx 0 rppd w=0.5u l=19.2u
xrpd pd_src pd 0 rppd w=2u l=0.5u
xschmitt in vpx hold s vddh 0 astgate_schmitt
xpdctl pd s hold drv clamp vddh 0 astgate_pdctl
xdrvn drv_load drv 0 0 sg13_hv_nmos w=3u l=0.45u
xdrvp drv_load drv vddh vddh sg13_hv_pmos w=5u l=0.4u
xclampn clamp_load clamp 0 0 sg13_hv_nmos w=3u l=0.45u
xclampp clamp_load clamp vddh vddh sg13_hv_pmos w=5u l=0.4u
.ends

vdd vddh 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* 100 MHz, 50 % duty at the 50 % points
vin1 in1 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
vin2 in2 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)
vin3 in3 0 pulse(0 {vdd} 10n 0.5n 0.5n 4.5n 10n)
vin4 in4 0 pulse(0 {vdd} 10n 1n 1n 4n 10n)
x1 in1 pd_src vddh schmitt_stage
x2 in2 pd_src vddh schmitt_stage
x3 in3 pd_src vddh schmitt_stage
x4 in4 pd_src vddh schmitt_stage

.tran 2p 40n 0 20p

.control
set num_threads=1
save v(vddh) v(x1.in) v(x1.s) v(x2.in) v(x2.s) v(x3.in) v(x3.s) v(x4.in) v(x4.s) i(v.x2.vsense)
run
let vddh = v(vddh)
let in1 = v(x1.in)
let out1 = v(x1.s)
let in2 = v(x2.in)
let out2 = v(x2.s)
let in3 = v(x3.in)
let out3 = v(x3.s)
let in4 = v(x4.in)
let out4 = v(x4.s)
let i_in2 = i(v.x2.vsense)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_schmitt.dat vddh in1 out1 in2 out2 in3 out3 in4 out4 i_in2
.endc
.end
