* extract_cell sky130_fd_sc_hd__sdfxtp_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 a_640_369# a_299_47# a_556_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1024 pd=0.96 as=0.0864 ps=0.91 w=0.64 l=0.15
X1 a_933_413# a_193_47# a_556_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06615 pd=0.735 as=0.1281 ps=1.45 w=0.42 l=0.15
X2 a_556_369# D a_467_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.0944 ps=0.935 w=0.64 l=0.15
X3 a_1030_47# a_193_47# a_933_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0687 pd=0.76 as=0.0594 ps=0.69 w=0.36 l=0.15
X4 a_1092_183# a_933_413# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0989 pd=0.995 as=0.1493 ps=1.22 w=0.64 l=0.15
X5 VPWR a_1349_413# a_1520_315# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.26 ps=2.52 w=1 l=0.15
X6 VPWR SCE a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.088 pd=0.915 as=0.1664 ps=1.8 w=0.64 l=0.15
X7 Q a_1520_315# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1525 ps=1.305 w=1 l=0.15
X8 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X9 a_467_369# SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0944 pd=0.935 as=0.088 ps=0.915 w=0.64 l=0.15
X10 a_1026_413# a_27_47# a_933_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.06615 ps=0.735 w=0.42 l=0.15
X11 a_657_47# SCE a_556_369# VNB sky130_fd_pr__nfet_01v8 ad=0.0483 pd=0.65 as=0.0693 ps=0.75 w=0.42 l=0.15
X12 VPWR a_1520_315# a_1433_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1575 pd=1.59 as=0.09135 ps=0.855 w=0.42 l=0.15
X13 Q a_1520_315# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.09912 ps=0.955 w=0.65 l=0.15
X14 a_933_413# a_27_47# a_556_369# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.099 ps=1.27 w=0.36 l=0.15
X15 VPWR a_1092_183# a_1026_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.0693 ps=0.75 w=0.42 l=0.15
X16 VGND a_1092_183# a_1030_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1493 pd=1.22 as=0.0687 ps=0.76 w=0.42 l=0.15
X17 VGND a_1520_315# a_1478_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
X18 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X19 a_483_47# a_299_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0504 pd=0.66 as=0.0714 ps=0.76 w=0.42 l=0.15
X20 a_1478_47# a_27_47# a_1349_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0657 ps=0.725 w=0.36 l=0.15
X21 VPWR SCD a_640_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1728 pd=1.82 as=0.1024 ps=0.96 w=0.64 l=0.15
X22 a_1433_413# a_193_47# a_1349_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09135 pd=0.855 as=0.0567 ps=0.69 w=0.42 l=0.15
X23 VGND SCE a_299_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0714 pd=0.76 as=0.1176 ps=1.4 w=0.42 l=0.15
X24 a_1092_183# a_933_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1095 pd=1.075 as=0.17887 ps=1.26 w=0.75 l=0.15
X25 a_1349_413# a_27_47# a_1092_183# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1095 ps=1.075 w=0.42 l=0.15
X26 VGND a_1349_413# a_1520_315# VNB sky130_fd_pr__nfet_01v8 ad=0.09912 pd=0.955 as=0.169 ps=1.82 w=0.65 l=0.15
X27 VGND SCD a_657_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0483 ps=0.65 w=0.42 l=0.15
X28 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X29 a_1349_413# a_193_47# a_1092_183# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0657 pd=0.725 as=0.0989 ps=0.995 w=0.36 l=0.15
X30 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X31 a_556_369# D a_483_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0504 ps=0.66 w=0.42 l=0.15
C0 a_27_47# a_299_47# 0.08739f
C1 a_27_47# a_467_369# 0.00223f
C2 a_27_47# a_556_369# 0.06314f
C3 a_27_47# a_640_369# 0.00198f
C4 a_27_47# a_933_413# 0.17932f
C5 a_193_47# a_27_47# 0.8109f
C6 a_193_47# a_299_47# 0.20547f
C7 a_193_47# a_483_47# 0
C8 a_193_47# a_556_369# 0.15627f
C9 a_193_47# a_657_47# 0
C10 a_193_47# a_933_413# 0.15678f
C11 a_299_47# a_467_369# 0.00836f
C12 a_299_47# a_483_47# 0
C13 a_299_47# a_556_369# 0.08622f
C14 a_299_47# a_640_369# 0.00233f
C15 a_467_369# a_556_369# 0.00226f
C16 a_483_47# a_556_369# 0
C17 a_556_369# a_640_369# 0.01124f
C18 a_556_369# a_657_47# 0.00552f
C19 a_556_369# a_933_413# 0.0347f
C20 a_1026_413# a_27_47# 0.00242f
C21 a_1026_413# a_556_369# 0.00109f
C22 a_1026_413# a_933_413# 0.00701f
C23 a_1030_47# a_27_47# 0
C24 a_1030_47# a_193_47# 0.00113f
C25 a_1030_47# a_556_369# 0
C26 a_1030_47# a_933_413# 0.00637f
C27 a_1030_47# a_1092_183# 0
C28 a_1092_183# a_27_47# 0.16856f
C29 a_1092_183# a_193_47# 0.13214f
C30 a_1092_183# a_556_369# 0
C31 a_1092_183# a_933_413# 0.24864f
C32 a_1092_183# a_1349_413# 0.03641f
C33 a_1092_183# a_1433_413# 0.00133f
C34 a_1092_183# a_1520_315# 0
C35 a_1349_413# a_27_47# 0.03737f
C36 a_1349_413# a_193_47# 0.15758f
C37 a_1349_413# a_1433_413# 0.00895f
C38 a_1349_413# a_1478_47# 0.00586f
C39 a_1349_413# a_1520_315# 0.29066f
C40 a_1433_413# a_193_47# 0
C41 a_1478_47# a_1520_315# 0
C42 a_1520_315# a_27_47# 0.04872f
C43 a_1520_315# a_193_47# 0.03006f
C44 CLK a_27_47# 0.21754f
C45 CLK a_193_47# 0.00228f
C46 CLK VGND 0.01932f
C47 CLK VNB 0.16218f
C48 CLK VPB 0.07016f
C49 CLK VPWR 0.01941f
C50 D a_27_47# 0.01166f
C51 D a_193_47# 0.0097f
C52 D a_299_47# 0.1827f
C53 D a_467_369# 0
C54 D a_556_369# 0.00694f
C55 D SCD 0.00528f
C56 D SCE 0.10424f
C57 D VGND 0.00941f
C58 D VNB 0.06776f
C59 D VPB 0.05394f
C60 D VPWR 0.00839f
C61 Q a_27_47# 0
C62 Q a_193_47# 0
C63 Q a_1349_413# 0.00173f
C64 Q a_1520_315# 0.07722f
C65 Q VGND 0.07541f
C66 Q VNB 0.08684f
C67 Q VPB 0.01216f
C68 Q VPWR 0.10497f
C69 SCD a_27_47# 0.03715f
C70 SCD a_193_47# 0.02447f
C71 SCD a_299_47# 0.07029f
C72 SCD a_556_369# 0.15563f
C73 SCD SCE 0.04331f
C74 SCD VGND 0.01063f
C75 SCD VNB 0.09069f
C76 SCD VPB 0.06704f
C77 SCD VPWR 0.01269f
C78 SCE a_27_47# 0.04201f
C79 SCE a_193_47# 0.06808f
C80 SCE a_299_47# 0.35405f
C81 SCE a_483_47# 0.00527f
C82 SCE a_556_369# 0.09261f
C83 SCE a_657_47# 0
C84 SCE VGND 0.11212f
C85 SCE VNB 0.17218f
C86 SCE VPB 0.1092f
C87 SCE VPWR 0.02602f
C88 VGND a_27_47# 0.12307f
C89 VGND a_193_47# 0.42378f
C90 VGND a_299_47# 0.0748f
C91 VGND a_483_47# 0.00258f
C92 VGND a_556_369# 0.19368f
C93 VGND a_657_47# 0.00133f
C94 VGND a_933_413# 0.09444f
C95 VGND a_1030_47# 0.00459f
C96 VGND a_1092_183# 0.12584f
C97 VGND a_1349_413# 0.12445f
C98 VGND a_1433_413# 0
C99 VGND a_1478_47# 0.00861f
C100 VGND a_1520_315# 0.15873f
C101 VGND VNB 1.05298f
C102 VGND VPB 0.01228f
C103 VGND VPWR 0.07057f
C104 VNB a_27_47# 0.37842f
C105 VNB a_193_47# 0.21086f
C106 VNB a_299_47# 0.09978f
C107 VNB a_556_369# 0.03403f
C108 VNB a_933_413# 0.09949f
C109 VNB a_1092_183# 0.11213f
C110 VNB a_1349_413# 0.12193f
C111 VNB a_1520_315# 0.18735f
C112 VNB VPB 1.9337f
C113 VNB VPWR 0.83265f
C114 VPB a_27_47# 0.29473f
C115 VPB a_193_47# 0.16158f
C116 VPB a_299_47# 0.093f
C117 VPB a_556_369# 0.03348f
C118 VPB a_933_413# 0.07974f
C119 VPB a_1092_183# 0.07661f
C120 VPB a_1349_413# 0.07483f
C121 VPB a_1520_315# 0.15764f
C122 VPB VPWR 0.24348f
C123 VPWR a_27_47# 0.51499f
C124 VPWR a_193_47# 0.08708f
C125 VPWR a_299_47# 0.12654f
C126 VPWR a_467_369# 0.00768f
C127 VPWR a_556_369# 0.20152f
C128 VPWR a_640_369# 0.00292f
C129 VPWR a_933_413# 0.17769f
C130 VPWR a_1026_413# 0.00375f
C131 VPWR a_1092_183# 0.10278f
C132 VPWR a_1349_413# 0.11743f
C133 VPWR a_1433_413# 0.00537f
C134 VPWR a_1478_47# 0
C135 VPWR a_1520_315# 0.22909f
.ends
