* astgate_core, extracted by Magic
.subckt astgate_core DRV CLAMP SG VDDH VDDO VSSO VSS
X0 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X1 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X2 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X3 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X4 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X5 SG CG VSS VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X6 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X7 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X8 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X9 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X10 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X11 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X12 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X13 a_300_12# NB VDDH VDDH sg13_hv_pmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.4u pre_layout=0
X14 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X15 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X16 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X17 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X18 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X19 PG a_250_40# a_230_96# VSS sg13_hv_nmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.45u pre_layout=0
X20 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X21 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X22 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X23 NG NB VSS VSS sg13_hv_nmos ad=1.6p pd=8.8u as=1.6p ps=8.8u w=8u l=0.45u pre_layout=0
X24 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X25 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X26 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X27 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X28 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X29 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X30 a_230_96# a_212_96# VSS VSS sg13_hv_nmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.45u pre_layout=0
X31 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X32 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X33 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X34 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X35 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X36 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X37 PG a_212_96# VDDH VDDH sg13_hv_pmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.4u pre_layout=0
X38 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X39 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X40 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X41 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X42 CG a_410_8# VSS VSS sg13_hv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.45u pre_layout=0
X43 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X44 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X45 SG NG VSSO VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X46 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X47 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X48 VSSO NG SG VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X49 SG PG VDDO VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X50 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
X51 SG CG VSS VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X52 VDDO PG SG VDDO sg13_hv_pmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.4u pre_layout=0
Rw0 SG a_120_40# 0.12
Rw1 VDDO a_122_300# 0.05
Cw0 SG VSS 8.1e-14
Cw1 PG VSS 3.9e-14
Cw2 NG VSS 2.8e-14
Cw3 a_212_96# VSS 1.2e-15
.ends astgate_core

.subckt astgate_schmitt IN VPX HOLD OUT VDDH VSS
X0 OUT a_40_12# VDDH VDDH sg13_hv_pmos ad=1.6p pd=8.8u as=1.6p ps=8.8u w=8u l=0.4u pre_layout=0
X1 OUT a_40_12# VSS VSS sg13_hv_nmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=0.45u pre_layout=0
X2 a_40_12# IN VSS VSS sg13_hv_nmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=0.45u pre_layout=0
.ends astgate_schmitt
.subckt astgate_pdctl PD S HOLD DRV CLAMP VDDH VSS
X0 DRV a_10_8# VDDH VDDH sg13_hv_pmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.4u pre_layout=0
X1 DRV a_10_8# VSS VSS sg13_hv_nmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=0.45u pre_layout=0
.ends astgate_pdctl
