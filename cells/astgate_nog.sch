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
N 640 380 680 380 {lab=NGOFF}
N 720 290 720 350 {lab=PGM}
N 720 380 720 410 {lab=VSS}
N 720 410 720 460 {lab=VSS}
N 0 230 240 230 {lab=PA}
N 240 80 240 260 {lab=PA}
N 240 80 280 80 {lab=PA}
N 240 260 680 260 {lab=PA}
N 180 600 730 600 {lab=VDDH}
N 180 1060 720 1060 {lab=VSS}
N 720 600 720 650 {lab=VDDH}
N 720 650 720 680 {lab=VDDH}
N 720 710 720 770 {lab=NGM}
N 720 800 730 800 {lab=VDDH}
N 730 800 730 600 {lab=VDDH}
N 640 800 680 800 {lab=NB}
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
N 240 830 240 980 {lab=NB}
N 640 680 680 680 {lab=PGON}
N 240 980 280 980 {lab=NB}
N 180 1200 720 1200 {lab=VDDH}
N 180 1660 730 1660 {lab=VSS}
N 320 1200 320 1250 {lab=VDDH}
N 320 1250 320 1280 {lab=VDDH}
N 320 1310 320 1360 {lab=PGB}
N 720 1200 720 1250 {lab=VDDH}
N 720 1250 720 1280 {lab=VDDH}
N 720 1310 720 1360 {lab=PGB}
N 640 1280 680 1280 {lab=NGOFF}
N 320 1360 720 1360 {lab=PGB}
N 720 1360 720 1430 {lab=PGB}
N 720 1360 1800 1360 {lab=PGB}
N 720 1460 730 1460 {lab=VSS}
N 730 1460 730 1660 {lab=VSS}
N 640 1580 680 1580 {lab=NGOFF}
N 720 1490 720 1550 {lab=PGMB}
N 720 1580 720 1610 {lab=VSS}
N 720 1610 720 1660 {lab=VSS}
N 0 1430 240 1430 {lab=PAB}
N 240 1280 240 1460 {lab=PAB}
N 240 1280 280 1280 {lab=PAB}
N 240 1460 680 1460 {lab=PAB}
N 180 1800 730 1800 {lab=VDDH}
N 180 2260 720 2260 {lab=VSS}
N 720 1800 720 1850 {lab=VDDH}
N 720 1850 720 1880 {lab=VDDH}
N 720 1910 720 1970 {lab=NGMB}
N 720 2000 730 2000 {lab=VDDH}
N 730 2000 730 1800 {lab=VDDH}
N 640 2000 680 2000 {lab=NBB}
N 720 2030 720 2080 {lab=NGB}
N 320 2080 720 2080 {lab=NGB}
N 720 2080 1800 2080 {lab=NGB}
N 320 2080 320 2150 {lab=NGB}
N 720 2080 720 2150 {lab=NGB}
N 320 2180 320 2210 {lab=VSS}
N 320 2210 320 2260 {lab=VSS}
N 720 2180 720 2210 {lab=VSS}
N 720 2210 720 2260 {lab=VSS}
N 640 2180 680 2180 {lab=PGON}
N 0 2030 240 2030 {lab=NBB}
N 240 2030 240 2180 {lab=NBB}
N 640 1880 680 1880 {lab=PGON}
N 240 2180 280 2180 {lab=NBB}
N 180 2400 1430 2400 {lab=VDDH}
N 180 2860 1420 2860 {lab=VSS}
N 320 2400 320 2450 {lab=VDDH}
N 320 2450 320 2480 {lab=VDDH}
N 320 2510 320 2650 {lab=ARMED}
N 320 2680 320 2710 {lab=VSS}
N 320 2710 320 2860 {lab=VSS}
N 0 2580 240 2580 {lab=CLAMP}
N 240 2480 240 2680 {lab=CLAMP}
N 240 2480 280 2480 {lab=CLAMP}
N 240 2680 280 2680 {lab=CLAMP}
N 320 2580 940 2580 {lab=ARMED}
N 940 2480 940 2780 {lab=ARMED}
N 940 2480 1380 2480 {lab=ARMED}
N 940 2780 980 2780 {lab=ARMED}
N 1420 2400 1420 2450 {lab=VDDH}
N 1420 2450 1420 2480 {lab=VDDH}
N 1420 2510 1420 2570 {lab=CGM}
N 1420 2600 1430 2600 {lab=VDDH}
N 1430 2600 1430 2400 {lab=VDDH}
N 1340 2600 1380 2600 {lab=PGHIN}
N 1420 2630 1420 2680 {lab=CG}
N 1020 2680 1420 2680 {lab=CG}
N 1420 2680 1800 2680 {lab=CG}
N 1020 2680 1020 2750 {lab=CG}
N 1420 2680 1420 2750 {lab=CG}
N 1020 2780 1020 2810 {lab=VSS}
N 1020 2810 1020 2860 {lab=VSS}
N 1420 2780 1420 2810 {lab=VSS}
N 1420 2810 1420 2860 {lab=VSS}
N 1340 2780 1380 2780 {lab=PGHIN}
N 180 3000 2320 3000 {lab=VDDH}
N 0 3460 2330 3460 {lab=VSS}
N 320 3000 320 3050 {lab=VDDH}
N 320 3050 320 3080 {lab=VDDH}
N 320 3110 320 3170 {lab=NGOFFM}
N 320 3200 330 3200 {lab=VDDH}
N 330 3200 330 3000 {lab=VDDH}
N 320 3230 320 3280 {lab=NGOFF}
N 320 3280 720 3280 {lab=NGOFF}
N 720 3280 780 3280 {lab=NGOFF}
N 320 3280 320 3350 {lab=NGOFF}
N 720 3280 720 3350 {lab=NGOFF}
N 320 3380 320 3410 {lab=VSS}
N 320 3410 320 3460 {lab=VSS}
N 720 3380 720 3410 {lab=VSS}
N 720 3410 720 3460 {lab=VSS}
N 240 3080 280 3080 {lab=NG}
N 240 3200 280 3200 {lab=NGB}
N 240 3380 280 3380 {lab=NG}
N 640 3380 680 3380 {lab=NGB}
N 1120 3000 1120 3050 {lab=VDDH}
N 1120 3050 1120 3080 {lab=VDDH}
N 1520 3000 1520 3050 {lab=VDDH}
N 1520 3050 1520 3080 {lab=VDDH}
N 1120 3110 1120 3180 {lab=PGON}
N 1520 3110 1520 3180 {lab=PGON}
N 1120 3180 1520 3180 {lab=PGON}
N 1520 3180 1640 3180 {lab=PGON}
N 1520 3180 1520 3230 {lab=PGON}
N 1520 3260 1530 3260 {lab=VSS}
N 1530 3260 1530 3460 {lab=VSS}
N 1520 3290 1520 3350 {lab=PGONM}
N 1520 3380 1520 3410 {lab=VSS}
N 1520 3410 1520 3460 {lab=VSS}
N 1040 3080 1080 3080 {lab=PG}
N 1440 3080 1480 3080 {lab=PGB}
N 1440 3260 1480 3260 {lab=PG}
N 1440 3380 1480 3380 {lab=PGB}
N 1920 3000 1920 3050 {lab=VDDH}
N 1920 3050 1920 3080 {lab=VDDH}
N 2320 3000 2320 3050 {lab=VDDH}
N 2320 3050 2320 3080 {lab=VDDH}
N 1920 3110 1920 3180 {lab=PGHIN}
N 2320 3110 2320 3180 {lab=PGHIN}
N 1920 3180 2320 3180 {lab=PGHIN}
N 2320 3180 2440 3180 {lab=PGHIN}
N 2320 3180 2320 3230 {lab=PGHIN}
N 2320 3260 2330 3260 {lab=VSS}
N 2330 3260 2330 3460 {lab=VSS}
N 2320 3290 2320 3350 {lab=PGHM}
N 2320 3380 2320 3410 {lab=VSS}
N 2320 3410 2320 3460 {lab=VSS}
N 1840 3080 1880 3080 {lab=PG}
N 2240 3080 2280 3080 {lab=PGB}
N 2240 3260 2280 3260 {lab=PG}
N 2240 3380 2280 3380 {lab=PGB}
C {ipin.sym} 0 230 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 830 0 0 {name=p2 lab=NB}
C {ipin.sym} 0 1430 0 0 {name=p3 lab=PAB}
C {ipin.sym} 0 2030 0 0 {name=p4 lab=NBB}
C {ipin.sym} 0 2580 0 0 {name=p5 lab=CLAMP}
C {opin.sym} 1800 160 0 0 {name=p6 lab=PG}
C {opin.sym} 1800 880 0 0 {name=p7 lab=NG}
C {opin.sym} 1800 1360 0 0 {name=p8 lab=PGB}
C {opin.sym} 1800 2080 0 0 {name=p9 lab=NGB}
C {opin.sym} 1800 2680 0 0 {name=p10 lab=CG}
C {iopin.sym} 0 0 0 1 {name=p11 lab=VDDH}
C {iopin.sym} 0 3460 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 180 460 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 640 80 0 0 {name=l2 lab=NGOFF}
C {lab_pin.sym} 640 380 0 0 {name=l3 lab=NGOFF}
C {lab_wire.sym} 720 320 0 1 {name=l4 lab=PGM}
C {lab_pin.sym} 180 600 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 180 1060 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 640 800 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 640 980 0 0 {name=l8 lab=PGON}
C {lab_wire.sym} 720 740 0 1 {name=l9 lab=NGM}
C {lab_pin.sym} 180 1200 0 0 {name=l10 lab=VDDH}
C {lab_pin.sym} 180 1660 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 640 1280 0 0 {name=l12 lab=NGOFF}
C {lab_pin.sym} 640 1580 0 0 {name=l13 lab=NGOFF}
C {lab_wire.sym} 720 1520 0 1 {name=l14 lab=PGMB}
C {lab_pin.sym} 180 1800 0 0 {name=l15 lab=VDDH}
C {lab_pin.sym} 180 2260 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 640 2000 0 0 {name=l17 lab=NBB}
C {lab_pin.sym} 640 2180 0 0 {name=l18 lab=PGON}
C {lab_wire.sym} 720 1940 0 1 {name=l19 lab=NGMB}
C {lab_pin.sym} 180 2400 0 0 {name=l20 lab=VDDH}
C {lab_pin.sym} 180 2860 0 0 {name=l21 lab=VSS}
C {lab_wire.sym} 600 2580 0 0 {name=l22 lab=ARMED}
C {lab_pin.sym} 1340 2600 0 0 {name=l23 lab=PGHIN}
C {lab_pin.sym} 1340 2780 0 0 {name=l24 lab=PGHIN}
C {lab_wire.sym} 1420 2540 0 1 {name=l25 lab=CGM}
C {lab_pin.sym} 180 3000 0 0 {name=l26 lab=VDDH}
C {lab_pin.sym} 240 3080 0 0 {name=l27 lab=NG}
C {lab_pin.sym} 240 3200 0 0 {name=l28 lab=NGB}
C {lab_pin.sym} 240 3380 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 640 3380 0 0 {name=l30 lab=NGB}
C {lab_wire.sym} 320 3140 0 1 {name=l31 lab=NGOFFM}
C {lab_pin.sym} 780 3280 0 1 {name=l32 lab=NGOFF}
C {lab_pin.sym} 1040 3080 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 1440 3080 0 0 {name=l34 lab=PGB}
C {lab_pin.sym} 1440 3260 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 1440 3380 0 0 {name=l36 lab=PGB}
C {lab_wire.sym} 1520 3320 0 1 {name=l37 lab=PGONM}
C {lab_pin.sym} 1640 3180 0 1 {name=l38 lab=PGON}
C {lab_pin.sym} 1840 3080 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 2240 3080 0 0 {name=l40 lab=PGB}
C {lab_pin.sym} 2240 3260 0 0 {name=l41 lab=PG}
C {lab_pin.sym} 2240 3380 0 0 {name=l42 lab=PGB}
C {lab_wire.sym} 2320 3320 0 1 {name=l43 lab=PGHM}
C {lab_pin.sym} 2440 3180 0 1 {name=l44 lab=PGHIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=M1 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20u/0.4u ng=2, fast unconditional pg turn off, lets ng rise early in a short low pulse} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 80 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, completes the nand, off fast path} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=M3 l=0.45u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {17u/0.45u ng=2, a third of the full stack for 90u} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 380 0 0 {name=M4 l=0.45u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {17u/0.45u ng=2, late input at vss keeps its channel off ngoff} 800 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 680 0 0 {name=M5 l=0.4u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {24u/0.4u ng=3, late input at the rail keeps its edge off ng} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M6 l=0.4u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {24u/0.4u ng=3, a third of the full stack for 50u} 800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 980 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u/0.45u ng=1, fast unconditional ng turn off, lets pg fall early in a short high pulse} 400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 980 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, completes the nor, off fast path} 800 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1280 0 0 {name=M21 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40u/0.4u ng=4, fast unconditional pgb turn off, as m1} 400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1280 0 0 {name=M22 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, completes the nand, off fast path} 800 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1460 0 0 {name=M23 l=0.45u w=33u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {33u/0.45u ng=4, two thirds of the stack for 210u} 800 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1580 0 0 {name=M24 l=0.45u w=33u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {33u/0.45u ng=4, late input at vss keeps its channel off ngoff} 800 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1880 0 0 {name=M25 l=0.4u w=47u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {47u/0.4u ng=5, late input at the rail keeps its edge off ngb} 800 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2000 0 0 {name=M26 l=0.4u w=47u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {47u/0.4u ng=5, two thirds of the stack for 100u} 800 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2180 0 0 {name=M27 l=0.45u w=13u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {13u/0.45u ng=2, fast unconditional ngb turn off, as m7} 400 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2180 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, completes the nor, off fast path} 800 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2480 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.4u ng=1, clamp path is not timing critical} 400 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2680 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, clamp path is not timing critical} 400 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2480 0 0 {name=M15 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, series pair charges clamp gate} 1500 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2600 0 0 {name=M16 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, series pair charges clamp gate} 1500 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2780 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, quick clamp release on arming} 1100 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2780 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, drops clamp as a pg falls} 1500 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3080 0 0 {name=M9 l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {30u/0.4u ng=3, high trip, series pair for two ng} 400 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3200 0 0 {name=M29 l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {30u/0.4u ng=3, high trip, series pair for two ng} 400 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3380 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u ng=1, weak pull down raises trip point, yet reports ng on within a 1 ns pulse} 400 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3380 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u ng=1, as m10, for ngb} 800 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3080 0 0 {name=M11 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u/0.4u ng=1, weak pull up lowers trip point, yet reports pg on within a 1 ns pulse} 1150 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3080 0 0 {name=M31 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u/0.4u ng=1, as m11, for pgb} 1550 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3260 0 0 {name=M12 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {24u/0.45u ng=3, low trip, series pair for two pg} 1560 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3380 0 0 {name=M32 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {24u/0.45u ng=3, low trip, series pair for two pg} 1560 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3080 0 0 {name=M19 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, strong pull up raises trip point} 1950 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 3080 0 0 {name=M33 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6u/0.4u ng=1, strong pull up raises trip point} 2350 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3260 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, trips only once both pmos are off} 2360 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3380 0 0 {name=M34 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.45u ng=1, trips only once both pmos are off} 2360 3400 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 680 0 0 {name=l45 lab=PGON}
C {lab_pin.sym} 640 1880 0 0 {name=l46 lab=PGON}
