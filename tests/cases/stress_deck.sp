two inverters in a macro, for the stress measurement
.subckt inv a y vddh vss
xn y a vss vss sg13_hv_nmos w=2u l=0.45u
xp y a vddh vddh sg13_hv_pmos w=4u l=0.4u
.ends
.subckt astgate_core drv sg vddh vss
xi1 drv mid vddh vss inv
xi2 mid sg vddh vss inv
.ends
.subckt astgate_driver in sg vddh vss
xcore in sg vddh vss astgate_core
.ends
xdut in sg vddh 0 astgate_driver
xsw swd sg 0 0 sg13_hv_nmos w=2000u l=0.45u
.end
