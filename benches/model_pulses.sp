astgate model: shortest pulses through each stage, high pulses and then low pulses

* model_pulse_sources.spice is written beside this deck by the model bench: the pulse trains
* vin (0.25 ns edges), vs and vdrv (0.1 ns edges), each pulse of its own width
.include model_pulse_sources.spice

vdd vddh 0 {vdd}
vvsw vsw_src 0 {vsw}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)

* Schmitt, loaded by the power-down control
xrin in_src in 0 rppd w=2u l=0.5u
xrvpx 0 vpx 0 rppd w=0.5u l=19.2u
xrpd1 pd_src pd1 0 rppd w=2u l=0.5u
xschmitt in vpx hold1 s1 vddh 0 astgate_schmitt
xpdctl1 pd1 s1 hold1 drv1 clamp1 vddh 0 astgate_pdctl
xdrvn drv_load drv1 0 0 sg13_hv_nmos w=3u l=0.45u
xdrvp drv_load drv1 vddh vddh sg13_hv_pmos w=5u l=0.4u
xclampn clamp_load clamp1 0 0 sg13_hv_nmos w=3u l=0.45u
xclampp clamp_load clamp1 vddh vddh sg13_hv_pmos w=5u l=0.4u

* power-down control, loaded by the core and the switch
xrs s_src s 0 rppd w=2u l=0.5u
xrpd2 pd_src pd2 0 rppd w=2u l=0.5u
xpdctl2 pd2 s hold2 drv2 clamp2 vddh 0 astgate_pdctl
xcore2 drv2 clamp2 0 sg2 vddh vddh 0 0 astgate_core
xsw2 swd2 sg2 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl2 vsw_src swd2 0 rsil w=1u l=46.3u

* core into the switch
xrdrv drv_src drv 0 rppd w=2u l=0.5u
xrclamp pd_src clamp 0 rppd w=2u l=0.5u
xcore3 drv clamp 0 sg vddh vddh 0 0 astgate_core
xsw3 swd3 sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl3 vsw_src swd3 0 rsil w=1u l=46.3u

* the same core with SLOW high
xrslow vddh slow4 0 rppd w=2u l=0.5u
xcore4 drv clamp slow4 sg4 vddh vddh 0 0 astgate_core
xsw4 swd4 sg4 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl4 vsw_src swd4 0 rsil w=1u l=46.3u

.tran 5p {stop} 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(s1) v(s) v(drv2) v(drv) v(sg) v(sg4)
run
let vddh = v(vddh)
let in1 = v(in)
let out1 = v(s1)
let in2 = v(s)
let out2 = v(drv2)
let in3 = v(drv)
let out3 = v(sg)
let in4 = v(drv)
let out4 = v(sg4)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_pulses.dat vddh in1 out1 in2 out2 in3 out3 in4 out4
.endc
.end
