* extract_cell sky130_fd_sc_hd__mux2_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 VPWR a_505_21# a_535_374# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X1 a_505_21# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0693 ps=0.75 w=0.42 l=0.15
X2 a_218_374# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.15835 ps=1.395 w=0.42 l=0.15
X3 VGND a_505_21# a_439_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1449 pd=1.11 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 a_76_199# A0 a_218_374# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1932 pd=1.34 as=0.07665 ps=0.785 w=0.42 l=0.15
X5 a_505_21# S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1449 ps=1.11 w=0.42 l=0.15
X6 a_439_47# A0 a_76_199# VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.09975 ps=0.895 w=0.42 l=0.15
X7 a_535_374# A1 a_76_199# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.1932 ps=1.34 w=0.42 l=0.15
X8 a_76_199# A1 a_218_47# VNB sky130_fd_pr__nfet_01v8 ad=0.09975 pd=0.895 as=0.0693 ps=0.75 w=0.42 l=0.15
X9 a_218_47# S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.11285 ps=1.045 w=0.42 l=0.15
X10 VPWR a_76_199# X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15835 pd=1.395 as=0.26 ps=2.52 w=1 l=0.15
X11 VGND a_76_199# X VNB sky130_fd_pr__nfet_01v8 ad=0.11285 pd=1.045 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A0 A1 0.2668f
C1 A0 a_76_199# 0.05456f
C2 A0 a_439_47# 0.00369f
C3 A0 a_505_21# 0.03829f
C4 A0 S 0.03411f
C5 A0 VGND 0.04422f
C6 A0 VNB 0.10097f
C7 A0 VPB 0.1066f
C8 A0 VPWR 0.00732f
C9 A1 a_76_199# 0.18667f
C10 A1 a_439_47# 0.00498f
C11 A1 a_505_21# 0.09927f
C12 A1 S 0.08722f
C13 A1 VGND 0.07562f
C14 A1 VNB 0.106f
C15 A1 VPB 0.07263f
C16 A1 VPWR 0.01137f
C17 a_218_47# a_76_199# 0.00783f
C18 a_218_374# a_76_199# 0.00557f
C19 a_535_374# a_76_199# 0
C20 S a_76_199# 0.31816f
C21 S a_218_374# 0.00688f
C22 S a_505_21# 0.19751f
C23 S a_535_374# 0.00526f
C24 S VGND 0.03982f
C25 S VNB 0.19896f
C26 S VPB 0.17119f
C27 S VPWR 0.39824f
C28 S X 0.0085f
C29 VGND a_76_199# 0.16029f
C30 VGND a_218_47# 0.00491f
C31 VGND a_218_374# 0
C32 VGND a_439_47# 0.00359f
C33 VGND a_505_21# 0.12566f
C34 VGND a_535_374# 0
C35 VGND VNB 0.49293f
C36 VGND VPB 0.01346f
C37 VGND VPWR 0.08036f
C38 VGND X 0.05952f
C39 VNB a_76_199# 0.10332f
C40 VNB a_505_21# 0.21228f
C41 VNB VPB 0.87055f
C42 VNB VPWR 0.40184f
C43 VNB X 0.09088f
C44 VPB a_76_199# 0.0503f
C45 VPB a_505_21# 0.07848f
C46 VPB VPWR 0.12653f
C47 VPB X 0.01205f
C48 VPWR a_76_199# 0.05785f
C49 VPWR a_218_47# 0
C50 VPWR a_218_374# 0.00177f
C51 VPWR a_439_47# 0
C52 VPWR a_505_21# 0.08446f
C53 VPWR a_535_374# 0
C54 VPWR X 0.12793f
C55 X a_76_199# 0.07897f
C56 X a_218_47# 0
.ends
