.subckt astgate_driver IN VPX PD SLOW SG VDDH VDDO VSSO VSS
xschmitt IN VPX HOLD S VDDH VSS astgate_schmitt
xpdctl PD S HOLD DRV CLAMP VDDH VSS astgate_pdctl
xcore DRV CLAMP SLOW SG VDDH VDDO VSSO VSS astgate_core
.ends astgate_driver
