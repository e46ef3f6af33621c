* astgate_core with the resized output stage, extracted by Magic
.subckt astgate_core DRV CLAMP SLOW SG VDDH VDDO VSSO VSS
X0 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X1 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X2 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X3 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X4 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X5 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X6 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X7 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X8 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X9 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X10 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X11 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X12 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X13 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X14 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X15 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X16 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X17 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X18 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X19 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X20 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X21 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X22 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X23 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X24 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X25 VDDO PGB SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X26 SG PGB VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X27 SG NG VSSO VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X28 VSSO NG SG VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X29 SG NG VSSO VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X30 VSSO NGB SG VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X31 SG NGB VSSO VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X32 VSSO NGB SG VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X33 SG NGB VSSO VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X34 VSSO NGB SG VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X35 SG NGB VSSO VSS sg13_hv_nmos ad=3p pd=30.68u
+ as=3p ps=30.68u w=15u l=0.6u pre_layout=0
X36 SG CG VSS VSS sg13_hv_nmos ad=1.6p pd=16.68u
+ as=1.6p ps=16.68u w=8u l=0.6u pre_layout=0
X37 SG CG VSS VSS sg13_hv_nmos ad=1.6p pd=16.68u
+ as=1.6p ps=16.68u w=8u l=0.6u pre_layout=0
X38 NGOFFM NG VDDH VDDH sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.5u pre_layout=0
X39 PGON PG PGONM VSS sg13_hv_nmos ad=1.6p pd=16.68u
+ as=1.6p ps=16.68u w=8u l=0.6u pre_layout=0
Cw0 SG VSS 8.1e-14
Cw1 PG VSS 3.9e-14
.ends astgate_core
