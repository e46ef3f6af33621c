* astgate_core, extracted by Magic
.subckt astgate_core DRV CLAMP SG VDDH VDDO VSSO VSS
X0 VDDO__a_140_20n0 PG SG__a_140_60n2 VDDO sg13_hv_pmos ad=20p pd=200.68u
+ as=20p ps=200.68u w=100u l=0.4u pre_layout=0
X1 SG__a_120_60n1 CG VSS__a_120_20n1 VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X2 SG__a_140_60n2 NG VSSO__a_140_20n0 VSS sg13_hv_nmos ad=10p pd=100.68u
+ as=10p ps=100.68u w=50u l=0.45u pre_layout=0
X3 CG a_410_8# VSS VSS sg13_hv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.45u pre_layout=0
X4 SG__a_100_60n0 CG VSS__a_100_20n0 VSS sg13_hv_nmos ad=2p pd=20.68u
+ as=2p ps=20.68u w=10u l=0.45u pre_layout=0
X5 PG a_250_40# a_230_96# VSS sg13_hv_nmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.45u pre_layout=0
X6 a_230_96# a_212_96# VSS VSS sg13_hv_nmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.45u pre_layout=0
X7 SG__a_120_60n1 PG VDDO__a_120_20n1 VDDO sg13_hv_pmos ad=20p pd=200.68u
+ as=20p ps=200.68u w=100u l=0.4u pre_layout=0
X8 a_300_12# NB VDDH VDDH sg13_hv_pmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.4u pre_layout=0
X9 SG__a_120_60n1 NG VSSO__a_120_20n1 VSS sg13_hv_nmos ad=10p pd=100.68u
+ as=10p ps=100.68u w=50u l=0.45u pre_layout=0
X10 NG NB VSS VSS sg13_hv_nmos ad=1.6p pd=8.8u as=1.6p ps=8.8u w=8u l=0.45u pre_layout=0
X11 VSSO__a_100_20n0 NG SG__a_100_60n0 VSS sg13_hv_nmos ad=10p pd=100.68u
+ as=10p ps=100.68u w=50u l=0.45u pre_layout=0
X12 VDDO__a_100_20n0 PG SG__a_100_60n0 VDDO sg13_hv_pmos ad=20p pd=200.68u
+ as=20p ps=200.68u w=100u l=0.4u pre_layout=0
X13 PG a_212_96# VDDH VDDH sg13_hv_pmos ad=2p pd=10.8u as=2p ps=10.8u w=10u l=0.4u pre_layout=0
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
