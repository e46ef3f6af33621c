* astgate_core with its output stage resized and at the rated lengths
.subckt astgate_core DRV CLAMP SLOW SG VDDH VDDO VSSO VSS
xpredrv DRV SLOW PA NB PAB NBB VDDH VSS astgate_predrv
xnog PA NB PAB NBB CLAMP PG NG PGB NGB CG VDDH VSS astgate_nog
xout PG NG PGB NGB CG SG VDDO VSSO VSS astgate_out
.ends astgate_core

.subckt astgate_predrv DRV SLOW PA NB PAB NBB VDDH VSS
XM1 PAN DRV VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM2 PAN DRV VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM3 PA PAN VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM4 PA PAN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
.ends

.subckt astgate_nog PA NB PAB NBB CLAMP PG NG PGB NGB CG VDDH VSS
XM1 PG PA VDDH VDDH sg13_hv_pmos w=13u l=0.4u ng=2 m=1
XM7 NG NB VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM21 PGB PAB VDDH VDDH sg13_hv_pmos w=27u l=0.4u ng=3 m=1
XM27 NGB NBB VSS VSS sg13_hv_nmos w=11u l=0.45u ng=2 m=1
XM9 NGOFFM NG VDDH VDDH sg13_hv_pmos w=30u l=0.5u ng=3 m=1
XM12 PGON PG PGONM VSS sg13_hv_nmos w=24u l=0.6u ng=3 m=1
XM17 CG ARMED VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

.subckt astgate_out PG NG PGB NGB CG SG VDDO VSSO VSS
XM1 SG PG VDDO VDDO sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XM2 SG NG VSSO VSS sg13_hv_nmos w=45u l=0.6u ng=5 m=1
XM4 SG PGB VDDO VDDO sg13_hv_pmos w=190u l=0.5u ng=19 m=1
XM5 SG NGB VSSO VSS sg13_hv_nmos w=90u l=0.6u ng=10 m=1
XM3 SG CG VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2 m=1
.ends
