* Two cells over the test device, written for the tests
.subckt test__pair A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_test w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_test w=840000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_test w=420000u l=150000u
.ends

.subckt test__nest A VGND VNB VPB VPWR Y
Xinner A VGND VNB VPB VPWR Y test__pair
.ends

.subckt test__foreign A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_nokit w=420000u l=150000u
.ends
