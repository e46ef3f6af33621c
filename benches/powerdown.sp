astgate_driver power-down and wake with the pwm held low
.include netlist/astgate_core.spice
.include netlist/astgate_driver.spice

vvddh vddh_src 0 {vdd}
vsense_vddh vddh_src vddh 0
vsense_vddo vddh_src vddo 0
vsense_vsso vsso 0 0

* pd: start-up reset, armed at 5 ns, asserted at 50 ns, held 1.1 us, released at 1150 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.25n 0 50n 0 50.25n {vdd} 1150n {vdd} 1150.25n 0)
xrpd pd_src pd 0 rppd w=2u l=0.5u

* pwm low throughout, one rising edge 5 ns after the release
vpwm pwm_src 0 pwl(0 0 1155n 0 1155.25n {vdd})
xrin pwm_src in 0 rppd w=2u l=0.5u

vvpx vpx_src 0 0
xrvpx vpx_src vpx 0 rppd w=0.5u l=19.2u

xdut in vpx pd sg_pin vddh vddo vsso 0 astgate_driver

vsense_sg sg_pin sg 0
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl vsw_src swd 0 rsil w=1u l=46.3u
vvsw vsw_src 0 {vsw}

.tran 20p 1165n 0 1n

.control
set num_threads=1
save v(vddh) v(in) v(pd) v(sg) i(vsense_vddh) i(vsense_vddo)
run
let vddh = v(vddh)
let in = v(in)
let pd = v(pd)
let sg = v(sg)
let i_vddh = i(vsense_vddh)
let i_vddo = i(vsense_vddo)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata powerdown.dat vddh in pd sg i_vddh i_vddo
.endc
.end
