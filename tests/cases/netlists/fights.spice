* A low turns the pull-up on and B high the pull-down, so Y is fought
* over. W/L ratios (pull-up : pull-down) are noted on each cell.

* 1 : 2.0238, just past the limit, pull-down wins
.subckt case_down_wins A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.85 l=0.15
.ends

* 2.0238 : 1, pull-up wins
.subckt case_up_wins A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* 1 : 2 exactly, at the limit, unknown
.subckt case_down_at_limit A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends

* 2 : 1 exactly, at the limit, unknown
.subckt case_up_at_limit A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* two pull-ups of 11.33 in series make 5.667 against 5.6, unknown
.subckt case_series A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.7 l=0.15
X1 Y A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.7 l=0.15
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
