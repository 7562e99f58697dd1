# the sequential cells of the first release that are built so far
set cells {
    sky130_fd_sc_hd__dfrtp_1
    sky130_fd_sc_hd__dlxtn_1
    sky130_fd_sc_hd__dlclkp_4
}
