# the flip-flop and the latch, and the gates that the timed paths run through
set cells {
    sky130_fd_sc_hd__dfrtp_1
    sky130_fd_sc_hd__dlxtn_1
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__buf_1
    sky130_fd_sc_hd__nand2_1
    sky130_fd_sc_hd__mux2_1
}
