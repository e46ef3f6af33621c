astgate_driver switching at 100 MHz into the 2 mm switch
.include netlist/astgate_core.spice
.include netlist/astgate_driver.spice

* supplies with their sense sources
vvddh vddh_src 0 {vdd}
vsense_vddh vddh_src vddh 0
vsense_vddo vddh_src vddo 0
vsense_vsso vsso 0 0

* pwm through its source impedance, first edge after two cycles of settling margin
vpwm pwm_src 0 pulse(0 {vdd} 10n 0.25n 0.25n 4.75n 10n)
xrin pwm_src in 0 rppd w=2u l=0.5u

* power-down held for the first 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0)
xrpd pd_src pd 0 rppd w=2u l=0.5u

* vpx at 0 through 10 kohm
vvpx vpx_src 0 0
xrvpx vpx_src vpx 0 rppd w=0.5u l=19.2u

xdut in vpx pd sg_pin vddh vddo vsso 0 astgate_driver

* switch with its drain load on its own supply
vsense_sg sg_pin sg 0
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl vsw_src swd 0 rsil w=1u l=46.3u
vvsw vsw_src 0 {vsw}

.tran 5p 113n 0 50p

.control
set num_threads=1
save v(vddh) v(in) v(pd) v(sg) v(xdut.xcore.pg) v(xdut.xcore.ng)
+ i(vsense_vddh) i(vsense_vddo) i(vsense_vsso) i(vsense_sg)
+ @n.xdut.xcore.xout.xm1.nsg13_hv_pmos[ids] @n.xdut.xcore.xout.xm2.nsg13_hv_nmos[ids]
run
let vddh = v(vddh)
let in = v(in)
let pd = v(pd)
let sg = v(sg)
let pg = v(xdut.xcore.pg)
let ng = v(xdut.xcore.ng)
let i_vddh = i(vsense_vddh)
let i_vddo = i(vsense_vddo)
let i_vsso = i(vsense_vsso)
let i_sg = i(vsense_sg)
let i_pch = @n.xdut.xcore.xout.xm1.nsg13_hv_pmos[ids]
let i_nch = @n.xdut.xcore.xout.xm2.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata switching.dat vddh in pd sg pg ng i_vddh i_vddo i_vsso i_sg i_pch i_nch
.endc
.end
