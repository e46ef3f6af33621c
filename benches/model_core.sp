astgate model: core delay from DRV to the switch gate against the DRV edge

* one copy for each DRV edge and mode, each into its own switch; CLAMP released at 5 ns
.subckt core_stage drv_src clamp_src slow_src vddh vsw_src
xrdrv drv_src drv 0 rppd w=2u l=0.5u
xrclamp clamp_src clamp 0 rppd w=2u l=0.5u
xrslow slow_src slow 0 rppd w=2u l=0.5u
xcore drv clamp slow sg vddh vddh 0 0 astgate_core
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl vsw_src swd 0 rsil w=1u l=46.3u
.ends

vdd vddh 0 {vdd}
vvsw vsw_src 0 {vsw}
vclamp clamp_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

vdrv1 drv1 0 pulse(0 {vdd} 10n 0.03n 0.03n 4.97n 10n)
vdrv2 drv2 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
vdrv3 drv3 0 pulse(0 {vdd} 10n 0.2n 0.2n 4.8n 10n)
vdrv4 drv4 0 pulse(0 {vdd} 10n 0.4n 0.4n 4.6n 10n)

* copies 1 to 4 with SLOW low (full mode), 5 to 8 with SLOW high (segment A alone)
x1 drv1 clamp_src 0 vddh vsw_src core_stage
x2 drv2 clamp_src 0 vddh vsw_src core_stage
x3 drv3 clamp_src 0 vddh vsw_src core_stage
x4 drv4 clamp_src 0 vddh vsw_src core_stage
x5 drv1 clamp_src vddh vddh vsw_src core_stage
x6 drv2 clamp_src vddh vddh vsw_src core_stage
x7 drv3 clamp_src vddh vddh vsw_src core_stage
x8 drv4 clamp_src vddh vddh vsw_src core_stage

.tran 2p 40n 0 20p

.control
set num_threads=1
save v(vddh) v(x1.drv) v(x1.sg) v(x2.drv) v(x2.sg) v(x3.drv) v(x3.sg) v(x4.drv) v(x4.sg)
+ v(x5.drv) v(x5.sg) v(x6.drv) v(x6.sg) v(x7.drv) v(x7.sg) v(x8.drv) v(x8.sg)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
let vddh = v(vddh)

* each mode in its own file, with the same columns
let in1 = v(x1.drv)
let out1 = v(x1.sg)
let in2 = v(x2.drv)
let out2 = v(x2.sg)
let in3 = v(x3.drv)
let out3 = v(x3.sg)
let in4 = v(x4.drv)
let out4 = v(x4.sg)
wrdata model_core.dat vddh in1 out1 in2 out2 in3 out3 in4 out4
let in1 = v(x5.drv)
let out1 = v(x5.sg)
let in2 = v(x6.drv)
let out2 = v(x6.sg)
let in3 = v(x7.drv)
let out3 = v(x7.sg)
let in4 = v(x8.drv)
let out4 = v(x8.sg)
wrdata model_core_slow.dat vddh in1 out1 in2 out2 in3 out3 in4 out4
.endc
.end
