* astgate_schmitt without the OUT-gated device of the VPX branch
.subckt astgate_schmitt IN VPX HOLD OUT VDDH VSS
*.PININFO IN:I VPX:I HOLD:I OUT:O VDDH:B VSS:B
XM1 A HOLD VDDH VDDH sg13_hv_pmos w=15u l=0.4u ng=2 m=1
XM2 X IN A VDDH sg13_hv_pmos w=2.5u l=0.4u ng=1 m=1
XM3 B VPX A VDDH sg13_hv_pmos w=15u l=0.4u ng=2 m=1
XM5 X IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM6 X HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM7 OUT X VDDH VDDH sg13_hv_pmos w=8u l=0.4u ng=1 m=1
XM8 OUT X VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XC1 OUT VSS cparasitic C=5f
.ends
