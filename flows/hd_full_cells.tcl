# the six sequential cells of the first release
set cells {
    sky130_fd_sc_hd__dfrtp_1
    sky130_fd_sc_hd__dfbbp_1
    sky130_fd_sc_hd__sdfxtp_1
    sky130_fd_sc_hd__edfxtp_1
    sky130_fd_sc_hd__dlxtn_1
    sky130_fd_sc_hd__dlclkp_4
}
