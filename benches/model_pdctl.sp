astgate model: power-down control delay from S to DRV against the S edge, loaded by the core

* one copy for each S edge, each with the core and the switch as its load
.subckt pdctl_stage s_src pd_src vddh vsw_src
xrs s_src s 0 rppd w=2u l=0.5u
xrpd pd_src pd 0 rppd w=2u l=0.5u
xpdctl pd s hold drv clamp vddh 0 astgate_pdctl
xcore drv clamp 0 sg vddh vddh 0 0 astgate_core
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl vsw_src swd 0 rsil w=1u l=46.3u
.ends

vdd vddh 0 {vdd}
vvsw vsw_src 0 {vsw}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

vs1 s1 0 pulse(0 {vdd} 10n 0.03n 0.03n 4.97n 10n)
vs2 s2 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
vs3 s3 0 pulse(0 {vdd} 10n 0.2n 0.2n 4.8n 10n)
vs4 s4 0 pulse(0 {vdd} 10n 0.4n 0.4n 4.6n 10n)
x1 s1 pd_src vddh vsw_src pdctl_stage
x2 s2 pd_src vddh vsw_src pdctl_stage
x3 s3 pd_src vddh vsw_src pdctl_stage
x4 s4 pd_src vddh vsw_src pdctl_stage

.tran 2p 40n 0 20p

.control
set num_threads=1
save v(vddh) v(x1.s) v(x1.drv) v(x2.s) v(x2.drv) v(x3.s) v(x3.drv) v(x4.s) v(x4.drv)
run
let vddh = v(vddh)
let in1 = v(x1.s)
let out1 = v(x1.drv)
let in2 = v(x2.s)
let out2 = v(x2.drv)
let in3 = v(x3.s)
let out3 = v(x3.drv)
let in4 = v(x4.s)
let out4 = v(x4.drv)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_pdctl.dat vddh in1 out1 in2 out2 in3 out3 in4 out4
.endc
.end
