v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 1720 0 {lab=VDDH}
N 100 640 1720 640 {lab=VSS}
N 320 0 320 50 {lab=VDDH}
N 320 50 320 80 {lab=VDDH}
N 0 80 280 80 {lab=PD}
N 320 110 320 150 {lab=SET}
N 320 150 720 150 {lab=SET}
N 720 150 720 190 {lab=SET}
N 320 150 320 190 {lab=SET}
N 320 220 330 220 {lab=VDDH}
N 330 220 330 0 {lab=VDDH}
N 720 220 730 220 {lab=VDDH}
N 730 220 730 0 {lab=VDDH}
N 640 220 680 220 {lab=ARM_N}
N 320 250 320 320 {lab=ARM}
N 720 250 720 320 {lab=ARM}
N 320 320 720 320 {lab=ARM}
N 720 320 1140 320 {lab=ARM}
N 0 370 240 370 {lab=S}
N 240 220 240 420 {lab=S}
N 240 220 280 220 {lab=S}
N 240 420 280 420 {lab=S}
N 320 320 320 390 {lab=ARM}
N 320 450 320 510 {lab=KEEP}
N 320 420 330 420 {lab=VSS}
N 330 420 330 640 {lab=VSS}
N 320 540 320 570 {lab=VSS}
N 320 570 320 640 {lab=VSS}
N 240 540 280 540 {lab=ARM_N}
N 720 320 720 390 {lab=ARM}
N 720 420 720 450 {lab=VSS}
N 720 450 720 640 {lab=VSS}
N 640 420 680 420 {lab=PD}
N 1220 0 1220 130 {lab=VDDH}
N 1220 130 1220 160 {lab=VDDH}
N 1220 190 1220 450 {lab=ARM_N}
N 1220 480 1220 510 {lab=VSS}
N 1220 510 1220 640 {lab=VSS}
N 1140 160 1140 480 {lab=ARM}
N 1140 160 1180 160 {lab=ARM}
N 1140 480 1180 480 {lab=ARM}
N 1220 320 1340 320 {lab=ARM_N}
N 1640 160 1640 480 {lab=ARM}
N 1640 160 1680 160 {lab=ARM}
N 1640 480 1680 480 {lab=ARM}
N 1580 320 1640 320 {lab=ARM}
N 1720 0 1720 130 {lab=VDDH}
N 1720 130 1720 160 {lab=VDDH}
N 1720 190 1720 450 {lab=CLAMP}
N 1720 480 1720 510 {lab=VSS}
N 1720 510 1720 640 {lab=VSS}
N 1720 320 2300 320 {lab=CLAMP}
N 100 800 1220 800 {lab=VDDH}
N 100 1300 1220 1300 {lab=VSS}
N 320 800 320 850 {lab=VDDH}
N 320 850 320 880 {lab=VDDH}
N 720 800 720 850 {lab=VDDH}
N 720 850 720 880 {lab=VDDH}
N 320 910 320 960 {lab=DRV_N}
N 720 910 720 960 {lab=DRV_N}
N 320 960 720 960 {lab=DRV_N}
N 320 960 320 1030 {lab=DRV_N}
N 720 960 1140 960 {lab=DRV_N}
N 320 1060 330 1060 {lab=VSS}
N 330 1060 330 1300 {lab=VSS}
N 320 1090 320 1150 {lab=GATE}
N 320 1180 320 1210 {lab=VSS}
N 320 1210 320 1300 {lab=VSS}
N 240 880 240 1060 {lab=S}
N 240 880 280 880 {lab=S}
N 240 1060 280 1060 {lab=S}
N 180 970 240 970 {lab=S}
N 640 880 680 880 {lab=ARM}
N 240 1180 280 1180 {lab=ARM}
N 1220 800 1220 850 {lab=VDDH}
N 1220 850 1220 880 {lab=VDDH}
N 1220 910 1220 1150 {lab=DRV}
N 1220 1180 1220 1210 {lab=VSS}
N 1220 1210 1220 1300 {lab=VSS}
N 1140 880 1140 1180 {lab=DRV_N}
N 1140 880 1180 880 {lab=DRV_N}
N 1140 1180 1180 1180 {lab=DRV_N}
N 1220 1020 2300 1020 {lab=DRV}
N 100 1460 1220 1460 {lab=VDDH}
N 0 1960 1220 1960 {lab=VSS}
N 320 1460 320 1510 {lab=VDDH}
N 320 1510 320 1540 {lab=VDDH}
N 720 1460 720 1510 {lab=VDDH}
N 720 1510 720 1540 {lab=VDDH}
N 320 1570 320 1620 {lab=HOLD_N}
N 720 1570 720 1620 {lab=HOLD_N}
N 320 1620 720 1620 {lab=HOLD_N}
N 320 1620 320 1690 {lab=HOLD_N}
N 720 1620 1140 1620 {lab=HOLD_N}
N 320 1720 330 1720 {lab=VSS}
N 330 1720 330 1960 {lab=VSS}
N 320 1750 320 1810 {lab=HSTACK}
N 320 1840 320 1870 {lab=VSS}
N 320 1870 320 1960 {lab=VSS}
N 240 1540 240 1630 {lab=PD}
N 240 1540 280 1540 {lab=PD}
N 240 1720 280 1720 {lab=ARM_N}
N 180 1630 240 1630 {lab=PD}
N 640 1540 680 1540 {lab=ARM_N}
N 240 1840 280 1840 {lab=PD}
N 1220 1460 1220 1510 {lab=VDDH}
N 1220 1510 1220 1540 {lab=VDDH}
N 1220 1570 1220 1810 {lab=HOLD}
N 1220 1840 1220 1870 {lab=VSS}
N 1220 1870 1220 1960 {lab=VSS}
N 1140 1540 1140 1840 {lab=HOLD_N}
N 1140 1540 1180 1540 {lab=HOLD_N}
N 1140 1840 1180 1840 {lab=HOLD_N}
N 1220 1680 2300 1680 {lab=HOLD}
C {ipin.sym} 0 80 0 0 {name=p1 lab=PD}
C {ipin.sym} 0 370 0 0 {name=p2 lab=S}
C {opin.sym} 2300 1680 0 0 {name=p3 lab=HOLD}
C {opin.sym} 2300 1020 0 0 {name=p4 lab=DRV}
C {opin.sym} 2300 320 0 0 {name=p5 lab=CLAMP}
C {iopin.sym} 0 0 0 1 {name=p6 lab=VDDH}
C {iopin.sym} 0 1960 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 100 640 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 640 220 0 0 {name=l2 lab=ARM_N}
C {lab_pin.sym} 240 540 0 0 {name=l3 lab=ARM_N}
C {lab_pin.sym} 640 420 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 1340 320 0 1 {name=l5 lab=ARM_N}
C {lab_pin.sym} 1580 320 0 0 {name=l6 lab=ARM}
C {lab_wire.sym} 560 150 0 0 {name=l7 lab=SET}
C {lab_wire.sym} 560 320 0 0 {name=l8 lab=ARM}
C {lab_wire.sym} 320 480 0 1 {name=l9 lab=KEEP}
C {lab_pin.sym} 100 800 0 0 {name=l10 lab=VDDH}
C {lab_pin.sym} 100 1300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 180 970 0 0 {name=l12 lab=S}
C {lab_pin.sym} 640 880 0 0 {name=l13 lab=ARM}
C {lab_pin.sym} 240 1180 0 0 {name=l14 lab=ARM}
C {lab_wire.sym} 560 960 0 0 {name=l15 lab=DRV_N}
C {lab_wire.sym} 320 1120 0 1 {name=l16 lab=GATE}
C {lab_pin.sym} 100 1460 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 180 1630 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 640 1540 0 0 {name=l19 lab=ARM_N}
C {lab_pin.sym} 240 1720 0 0 {name=l20 lab=ARM_N}
C {lab_pin.sym} 240 1840 0 0 {name=l23 lab=PD}
C {lab_wire.sym} 560 1620 0 0 {name=l21 lab=HOLD_N}
C {lab_wire.sym} 320 1780 0 1 {name=l22 lab=HSTACK}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=M1 l=0.4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=2, set path opens only without pd} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 220 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, sets arm on a low s} 400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, keeps arm high} 800 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 420 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, reset alone, no set fights it} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 420 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, keeps arm low while s high} 400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, keeps arm low while s high} 400 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 160 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, latch feedback, light load} 1300 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, latch feedback, light load} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 880 0 0 {name=M9 l=0.4u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10u/0.4u ng=4, s to drv
within 0.15 ns at ss_hot} 400 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 880 0 0 {name=M10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u/0.4u ng=1, drv falls
before hold rises} 800 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1060 0 0 {name=M11 l=0.45u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u/0.45u ng=3, s device next to the output} 400 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1180 0 0 {name=M12 l=0.45u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u/0.45u ng=3, series pair as strong as one} 400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 880 0 0 {name=M13 l=0.4u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10u/0.4u ng=4, fast rising drv into predriver} 1300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1180 0 0 {name=M14 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5u/0.45u ng=2, s to drv within 0.15 ns at ss_hot} 1300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1540 0 0 {name=M15 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.4u ng=1, hold is not timing critical} 400 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1540 0 0 {name=M16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.4u ng=1, hold is not timing critical} 800 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1720 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, arm_n device next to hold_n,
so hstack charges high while armed} 400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1840 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, pd device at vss} 400 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1540 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, drives two schmitt gates} 1300 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1840 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, drives two schmitt gates} 1300 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 160 0 0 {name=M21 l=0.4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=3, drives clamp gate and long wire} 1800 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 480 0 0 {name=M22 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3u/0.45u ng=2, drives clamp gate and long wire} 1800 450 0 0 0.2 0.2 {}
