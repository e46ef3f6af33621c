* as model_schmitt_extracted.spice with one OUT-gated finger on another net, which is no branch
.subckt astgate_schmitt IN VPX HOLD OUT VDDH VSS
X1 a HOLD VDDH VDDH sg13_hv_pmos w=3.75u l=0.4u
X2 x OUT b VDDH sg13_hv_pmos w=2.5u l=0.4u
X3 b VPX a VDDH sg13_hv_pmos w=2.5u l=0.4u
X4 b OUT x VDDH sg13_hv_pmos w=2.5u l=0.4u
X5 x IN a VDDH sg13_hv_pmos w=2.5u l=0.4u
X6 x OUT a VDDH sg13_hv_pmos w=2.5u l=0.4u
X7 OUT x VDDH VDDH sg13_hv_pmos w=4u l=0.4u
X8 x IN VSS VSS sg13_hv_nmos w=4u l=0.45u
X9 OUT x VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends
