.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
* split over a continuation line, as the kit does for some cells
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB
+ VPB VPWR Y
.ends
