v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 720 0 {lab=VDDO}
N 0 380 720 380 {lab=VSSO}
N 0 560 1120 560 {lab=VSS}
N 320 0 320 70 {lab=VDDO}
N 320 70 320 100 {lab=VDDO}
N 0 100 280 100 {lab=PG}
N 320 130 320 200 {lab=SG}
N 320 200 1500 200 {lab=SG}
N 320 200 320 260 {lab=SG}
N 0 290 280 290 {lab=NG}
N 320 320 320 380 {lab=VSSO}
N 320 290 330 290 {lab=VSS}
N 330 290 330 560 {lab=VSS}
N 720 0 720 70 {lab=VDDO}
N 720 70 720 100 {lab=VDDO}
N 600 100 680 100 {lab=PGB}
N 720 130 720 200 {lab=SG}
N 720 200 720 260 {lab=SG}
N 600 290 680 290 {lab=NGB}
N 720 320 720 380 {lab=VSSO}
N 720 290 730 290 {lab=VSS}
N 730 290 730 560 {lab=VSS}
N 1120 200 1120 420 {lab=SG}
N 0 450 1080 450 {lab=CG}
N 1120 450 1120 480 {lab=VSS}
N 1120 480 1120 560 {lab=VSS}
C {ipin.sym} 0 100 0 0 {name=p1 lab=PG}
C {ipin.sym} 0 290 0 0 {name=p2 lab=NG}
C {ipin.sym} 600 100 0 0 {name=p3 lab=PGB}
C {ipin.sym} 600 290 0 0 {name=p4 lab=NGB}
C {ipin.sym} 0 450 0 0 {name=p5 lab=CG}
C {opin.sym} 1500 200 0 0 {name=p6 lab=SG}
C {iopin.sym} 0 0 0 1 {name=p7 lab=VDDO}
C {iopin.sym} 0 380 0 1 {name=p8 lab=VSSO}
C {iopin.sym} 0 560 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
T {90u/0.4u ng=9, segment a, 0.3 so slow peak stays under half} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 290 0 0 {name=M2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50u/0.45u ng=5, segment a, a third of 150u} 400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M4 l=0.4u w=210u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
T {210u/0.4u ng=21, segment b, off while slow} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 290 0 0 {name=M5 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100u/0.45u ng=10, segment b, off while slow} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 450 0 0 {name=M3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20u/0.45u ng=2, holds sg low in power down} 1200 420 0 0 0.2 0.2 {}
