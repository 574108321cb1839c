* A test inverter: kit devices and a lumped output capacitance as an extraction would give
.subckt test_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 Y VGND 1.5f
.ends
