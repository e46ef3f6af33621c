v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 720 0 {lab=VDDH}
N 180 460 730 460 {lab=VSS}
N 320 0 320 50 {lab=VDDH}
N 320 50 320 80 {lab=VDDH}
N 320 110 320 160 {lab=PG}
N 720 0 720 50 {lab=VDDH}
N 720 50 720 80 {lab=VDDH}
N 720 110 720 160 {lab=PG}
N 640 80 680 80 {lab=NGOFF}
N 320 160 720 160 {lab=PG}
N 720 160 720 230 {lab=PG}
N 720 160 1800 160 {lab=PG}
N 720 260 730 260 {lab=VSS}
N 730 260 730 460 {lab=VSS}
N 640 260 680 260 {lab=NGOFF}
N 720 290 720 350 {lab=PGM}
N 720 380 720 410 {lab=VSS}
N 720 410 720 460 {lab=VSS}
N 0 230 240 230 {lab=PA}
N 240 80 240 380 {lab=PA}
N 240 80 280 80 {lab=PA}
N 240 380 680 380 {lab=PA}
N 180 600 730 600 {lab=VDDH}
N 180 1060 720 1060 {lab=VSS}
N 720 600 720 650 {lab=VDDH}
N 720 650 720 680 {lab=VDDH}
N 720 710 720 770 {lab=NGM}
N 720 800 730 800 {lab=VDDH}
N 730 800 730 600 {lab=VDDH}
N 640 800 680 800 {lab=PGON}
N 720 830 720 880 {lab=NG}
N 320 880 720 880 {lab=NG}
N 720 880 1800 880 {lab=NG}
N 320 880 320 950 {lab=NG}
N 720 880 720 950 {lab=NG}
N 320 980 320 1010 {lab=VSS}
N 320 1010 320 1060 {lab=VSS}
N 720 980 720 1010 {lab=VSS}
N 720 1010 720 1060 {lab=VSS}
N 640 980 680 980 {lab=PGON}
N 0 830 240 830 {lab=NB}
N 240 680 240 980 {lab=NB}
N 240 680 680 680 {lab=NB}
N 240 980 280 980 {lab=NB}
N 180 1200 1430 1200 {lab=VDDH}
N 180 1660 1420 1660 {lab=VSS}
N 320 1200 320 1250 {lab=VDDH}
N 320 1250 320 1280 {lab=VDDH}
N 320 1310 320 1450 {lab=ARMED}
N 320 1480 320 1510 {lab=VSS}
N 320 1510 320 1660 {lab=VSS}
N 0 1380 240 1380 {lab=CLAMP}
N 240 1280 240 1480 {lab=CLAMP}
N 240 1280 280 1280 {lab=CLAMP}
N 240 1480 280 1480 {lab=CLAMP}
N 320 1380 940 1380 {lab=ARMED}
N 940 1280 940 1580 {lab=ARMED}
N 940 1280 1380 1280 {lab=ARMED}
N 940 1580 980 1580 {lab=ARMED}
N 1420 1200 1420 1250 {lab=VDDH}
N 1420 1250 1420 1280 {lab=VDDH}
N 1420 1310 1420 1370 {lab=CGM}
N 1420 1400 1430 1400 {lab=VDDH}
N 1430 1400 1430 1200 {lab=VDDH}
N 1340 1400 1380 1400 {lab=PGHIN}
N 1420 1430 1420 1480 {lab=CG}
N 1020 1480 1420 1480 {lab=CG}
N 1420 1480 1800 1480 {lab=CG}
N 1020 1480 1020 1550 {lab=CG}
N 1420 1480 1420 1550 {lab=CG}
N 1020 1580 1020 1610 {lab=VSS}
N 1020 1610 1020 1660 {lab=VSS}
N 1420 1580 1420 1610 {lab=VSS}
N 1420 1610 1420 1660 {lab=VSS}
N 1340 1580 1380 1580 {lab=PGHIN}
N 180 1800 1920 1800 {lab=VDDH}
N 0 2260 1920 2260 {lab=VSS}
N 320 1800 320 1850 {lab=VDDH}
N 320 1850 320 1880 {lab=VDDH}
N 320 1910 320 2050 {lab=NGOFF}
N 320 2080 320 2110 {lab=VSS}
N 320 2110 320 2260 {lab=VSS}
N 240 1880 240 2080 {lab=NG}
N 240 1880 280 1880 {lab=NG}
N 240 2080 280 2080 {lab=NG}
N 180 1980 240 1980 {lab=NG}
N 320 1980 780 1980 {lab=NGOFF}
N 1120 1800 1120 1850 {lab=VDDH}
N 1120 1850 1120 1880 {lab=VDDH}
N 1120 1910 1120 2050 {lab=PGON}
N 1120 2080 1120 2110 {lab=VSS}
N 1120 2110 1120 2260 {lab=VSS}
N 1040 1880 1040 2080 {lab=PG}
N 1040 1880 1080 1880 {lab=PG}
N 1040 2080 1080 2080 {lab=PG}
N 980 1980 1040 1980 {lab=PG}
N 1120 1980 1580 1980 {lab=PGON}
N 1920 1800 1920 1850 {lab=VDDH}
N 1920 1850 1920 1880 {lab=VDDH}
N 1920 1910 1920 2050 {lab=PGHIN}
N 1920 2080 1920 2110 {lab=VSS}
N 1920 2110 1920 2260 {lab=VSS}
N 1840 1880 1840 2080 {lab=PG}
N 1840 1880 1880 1880 {lab=PG}
N 1840 2080 1880 2080 {lab=PG}
N 1780 1980 1840 1980 {lab=PG}
N 1920 1980 2380 1980 {lab=PGHIN}
C {ipin.sym} 0 230 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 830 0 0 {name=p2 lab=NB}
C {ipin.sym} 0 1380 0 0 {name=p3 lab=CLAMP}
C {opin.sym} 1800 160 0 0 {name=p4 lab=PG}
C {opin.sym} 1800 880 0 0 {name=p5 lab=NG}
C {opin.sym} 1800 1480 0 0 {name=p6 lab=CG}
C {iopin.sym} 0 0 0 1 {name=p7 lab=VDDH}
C {iopin.sym} 0 2260 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 180 460 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 640 80 0 0 {name=l2 lab=NGOFF}
C {lab_pin.sym} 640 260 0 0 {name=l3 lab=NGOFF}
C {lab_wire.sym} 720 320 0 1 {name=l4 lab=PGM}
C {lab_pin.sym} 180 600 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 180 1060 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 640 800 0 0 {name=l7 lab=PGON}
C {lab_pin.sym} 640 980 0 0 {name=l8 lab=PGON}
C {lab_wire.sym} 720 740 0 1 {name=l9 lab=NGM}
C {lab_pin.sym} 180 1200 0 0 {name=l10 lab=VDDH}
C {lab_pin.sym} 180 1660 0 0 {name=l11 lab=VSS}
C {lab_wire.sym} 600 1380 0 0 {name=l12 lab=ARMED}
C {lab_pin.sym} 1340 1400 0 0 {name=l13 lab=PGHIN}
C {lab_pin.sym} 1340 1580 0 0 {name=l14 lab=PGHIN}
C {lab_wire.sym} 1420 1340 0 1 {name=l15 lab=CGM}
C {lab_pin.sym} 180 1800 0 0 {name=l16 lab=VDDH}
C {lab_pin.sym} 180 1980 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 780 1980 0 1 {name=l18 lab=NGOFF}
C {lab_pin.sym} 980 1980 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 1580 1980 0 1 {name=l20 lab=PGON}
C {lab_pin.sym} 1780 1980 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 2380 1980 0 1 {name=l22 lab=PGHIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=M1 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40u/0.4u ng=4, fast unconditional pg turn off} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 80 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, completes the nand, off fast path} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=M3 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50u/0.45u ng=5, late input sits next to pg} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 380 0 0 {name=M4 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50u/0.45u ng=5, series pair pulls pg low} 800 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 680 0 0 {name=M5 l=0.4u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {70u/0.4u ng=7, series pair lifts ng} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M6 l=0.4u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {70u/0.4u ng=7, late input sits next to ng} 800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 980 0 0 {name=M7 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16u/0.45u ng=2, fast unconditional ng turn off} 400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 980 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, completes the nor, off fast path} 800 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1880 0 0 {name=M9 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20u/0.4u ng=2, high trip releases pg early} 400 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2080 0 0 {name=M10 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.5u/0.45u ng=1, weak pull down raises trip point} 400 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1880 0 0 {name=M11 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.5u/0.4u ng=1, weak pull up lowers trip point} 1200 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2080 0 0 {name=M12 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16u/0.45u ng=2, low trip releases ng early} 1200 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1280 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, clamp path is not timing critical} 400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1480 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, clamp path is not timing critical} 400 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1280 0 0 {name=M15 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, series pair charges clamp gate} 1500 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=M16 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, series pair charges clamp gate} 1500 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1580 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, quick clamp release on arming} 1100 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1580 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, drops clamp as pg falls} 1500 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1880 0 0 {name=M19 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, strong pull up raises trip point} 2000 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2080 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, trips only once pmos is off} 2000 2050 0 0 0.2 0.2 {}
