.subckt astgate_core DRV CLAMP SG VDDH VDDO VSSO VSS
xpredrv DRV PA NB VDDH VSS astgate_predrv
xnog PA NB CLAMP PG NG CG VDDH VSS astgate_nog
xout PG NG CG SG VDDO VSSO VSS astgate_out
.ends astgate_core
