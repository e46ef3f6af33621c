v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -120 -340 1200 -340 {lab=VDDH}
N -120 300 1200 300 {lab=VSS}
N -120 -260 180 -260 {lab=HOLD}
N 220 -340 220 -290 {lab=VDDH}
N 220 -290 220 -260 {lab=VDDH}
N 220 -230 220 -190 {lab=A}
N 220 -190 660 -190 {lab=A}
N 220 -190 220 -120 {lab=A}
N 220 -90 230 -90 {lab=VDDH}
N 230 -90 230 -340 {lab=VDDH}
N -120 -160 40 -160 {lab=VPX}
N 40 -160 620 -160 {lab=VPX}
N 40 -160 40 -80 {lab=VPX}
N 80 -110 80 -80 {lab=VDDH}
N 80 -80 80 -50 {lab=VDDH}
N 660 -160 670 -160 {lab=VDDH}
N 670 -160 670 -340 {lab=VDDH}
N 660 -130 660 -70 {lab=B}
N 660 -40 670 -40 {lab=VDDH}
N 670 -40 670 -160 {lab=VDDH}
N 580 -40 620 -40 {lab=OUT}
N 220 -60 220 50 {lab=X}
N 660 -10 660 50 {lab=X}
N 220 50 660 50 {lab=X}
N -120 30 140 30 {lab=IN}
N 140 -90 140 150 {lab=IN}
N 140 -90 180 -90 {lab=IN}
N 140 150 180 150 {lab=IN}
N 220 50 220 120 {lab=X}
N 220 150 220 180 {lab=VSS}
N 220 180 220 300 {lab=VSS}
N 660 50 660 120 {lab=X}
N 660 150 660 180 {lab=VSS}
N 660 180 660 300 {lab=VSS}
N 580 150 620 150 {lab=HOLD}
N 660 50 1120 50 {lab=X}
N 1120 -100 1120 150 {lab=X}
N 1120 -100 1160 -100 {lab=X}
N 1120 150 1160 150 {lab=X}
N 1200 -340 1200 -130 {lab=VDDH}
N 1200 -130 1200 -100 {lab=VDDH}
N 1200 -70 1200 120 {lab=OUT}
N 1200 150 1200 180 {lab=VSS}
N 1200 180 1200 300 {lab=VSS}
N 1200 20 1520 20 {lab=OUT}
C {ipin.sym} -120 30 0 0 {name=p1 lab=IN}
C {ipin.sym} -120 -160 0 0 {name=p2 lab=VPX}
C {ipin.sym} -120 -260 0 0 {name=p3 lab=HOLD}
C {opin.sym} 1520 20 0 0 {name=p4 lab=OUT}
C {iopin.sym} -120 -340 0 1 {name=p5 lab=VDDH}
C {iopin.sym} -120 300 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 580 -40 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 80 -50 0 1 {name=l6 lab=VDDH}
C {lab_pin.sym} 580 150 0 0 {name=l2 lab=HOLD}
C {lab_wire.sym} 460 -190 0 0 {name=l3 lab=A}
C {lab_wire.sym} 660 -100 0 1 {name=l4 lab=B}
C {lab_wire.sym} 460 50 0 0 {name=l5 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=M1 l=0.4u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15u/0.4u ng=4, wide hold switch costs no headroom} 300 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -90 0 0 {name=M2 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5u/0.4u ng=1, weak input p sets vtl} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -160 0 0 {name=M3 l=0.4u w=15u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15u/0.4u ng=6, 2.5u fingers as m2, vpx branch outweighs input p} 740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -40 0 0 {name=M4 l=0.4u w=15u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15u/0.4u ng=6, 2.5u fingers as m2, branch on only while out low} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u ng=1, strong n stack keeps vtl low} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u ng=1, holds x low in power-down} 740 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -100 0 0 {name=M7 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8u/0.4u ng=2, drives branch gate and pdctl} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 150 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u ng=1, half the p width} 1300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -80 0 0 {name=M9 l=4u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {28u/4u ng=4, 0.5 pF decap holds vpx against the branch kick} -100 -30 0 0 0.2 0.2 {}
