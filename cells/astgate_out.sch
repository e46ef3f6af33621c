v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 320 0 {lab=VDDO}
N 0 380 320 380 {lab=VSSO}
N 0 560 720 560 {lab=VSS}
N 320 0 320 70 {lab=VDDO}
N 320 70 320 100 {lab=VDDO}
N 0 100 280 100 {lab=PG}
N 320 130 320 200 {lab=SG}
N 320 200 1100 200 {lab=SG}
N 320 200 320 260 {lab=SG}
N 0 290 280 290 {lab=NG}
N 320 320 320 380 {lab=VSSO}
N 320 290 330 290 {lab=VSS}
N 330 290 330 560 {lab=VSS}
N 720 200 720 420 {lab=SG}
N 0 450 680 450 {lab=CG}
N 720 450 720 480 {lab=VSS}
N 720 480 720 560 {lab=VSS}
C {ipin.sym} 0 100 0 0 {name=p1 lab=PG}
C {ipin.sym} 0 290 0 0 {name=p2 lab=NG}
C {ipin.sym} 0 450 0 0 {name=p3 lab=CG}
C {opin.sym} 1100 200 0 0 {name=p4 lab=SG}
C {iopin.sym} 0 0 0 1 {name=p5 lab=VDDO}
C {iopin.sym} 0 380 0 1 {name=p6 lab=VSSO}
C {iopin.sym} 0 560 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.4u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {300u/0.4u ng=30, rise margin for extraction} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 290 0 0 {name=M2 l=0.45u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {150u/0.45u ng=15, half the p width, n is 2x} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=M3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20u/0.45u ng=2, holds sg low in power down} 800 420 0 0 0.2 0.2 {}
