* Stand-ins for the kit cells that routed_tiny.v uses: the kit's port order, resistors for bodies.
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
r1 VPWR Y 10k
r2 Y VGND 10k
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
r1 VPWR Q 10k
r2 Q VGND 10k
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 VPWR Y 10k
r2 Y VGND 10k
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
r1 VPWR HI 1k
r2 LO VGND 1k
.ends

.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
r1 VPWR VGND 1meg
.ends

.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
