v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 1020 0 {lab=VDDH}
N 180 400 1020 400 {lab=VSS}
N 0 200 100 200 {lab=DRV}
N 100 200 240 200 {lab=DRV}
N 100 200 100 760 {lab=DRV}
N 240 100 240 300 {lab=DRV}
N 240 100 280 100 {lab=DRV}
N 240 300 280 300 {lab=DRV}
N 320 0 320 70 {lab=VDDH}
N 320 70 320 100 {lab=VDDH}
N 320 130 320 270 {lab=PAN}
N 320 300 320 330 {lab=VSS}
N 320 330 320 400 {lab=VSS}
N 320 200 940 200 {lab=PAN}
N 940 100 940 300 {lab=PAN}
N 940 100 980 100 {lab=PAN}
N 940 300 980 300 {lab=PAN}
N 1020 0 1020 70 {lab=VDDH}
N 1020 70 1020 100 {lab=VDDH}
N 1020 130 1020 270 {lab=PA}
N 1020 300 1020 330 {lab=VSS}
N 1020 330 1020 400 {lab=VSS}
N 1020 200 1400 200 {lab=PA}
N 180 560 1020 560 {lab=VDDH}
N 0 960 1020 960 {lab=VSS}
N 100 760 240 760 {lab=DRV}
N 240 660 240 860 {lab=DRV}
N 240 660 280 660 {lab=DRV}
N 240 860 280 860 {lab=DRV}
N 320 560 320 630 {lab=VDDH}
N 320 630 320 660 {lab=VDDH}
N 320 690 320 830 {lab=NBN}
N 320 860 320 890 {lab=VSS}
N 320 890 320 960 {lab=VSS}
N 320 760 940 760 {lab=NBN}
N 940 660 940 860 {lab=NBN}
N 940 660 980 660 {lab=NBN}
N 940 860 980 860 {lab=NBN}
N 1020 560 1020 630 {lab=VDDH}
N 1020 630 1020 660 {lab=VDDH}
N 1020 690 1020 830 {lab=NB}
N 1020 860 1020 890 {lab=VSS}
N 1020 890 1020 960 {lab=VSS}
N 1020 760 1400 760 {lab=NB}
C {ipin.sym} 0 200 0 0 {name=p1 lab=DRV}
C {opin.sym} 1400 200 0 0 {name=p2 lab=PA}
C {opin.sym} 1400 760 0 0 {name=p3 lab=NB}
C {iopin.sym} 0 0 0 1 {name=p4 lab=VDDH}
C {iopin.sym} 0 960 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 180 560 0 0 {name=l2 lab=VDDH}
C {lab_wire.sym} 600 200 0 0 {name=l3 lab=PAN}
C {lab_wire.sym} 600 760 0 0 {name=l4 lab=NBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3u/0.4u ng=1, p chain input, light drv load} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.5u/0.45u ng=1, p chain input, light drv load} 400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M3 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10u/0.4u ng=1, 4x taper into nand stage} 1100 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8u/0.45u ng=1, fast pa fall turns pg off} 1100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 660 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, n chain input, light drv load} 400 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 860 0 0 {name=M6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.5u/0.45u ng=1, n chain input, light drv load} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=M7 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8u/0.4u, nb rise paced to the pg path} 1100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 860 0 0 {name=M8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u/0.45u ng=1, 4x taper into nor stage} 1100 830 0 0 0.2 0.2 {}
