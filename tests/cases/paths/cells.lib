library (path_cases) {
    cell (mux2) {
        pin (A0) { direction : input; }
        pin (A1) { direction : input; }
        pin (S) { direction : input; }
        pin (X) { direction : output; function : "(A0&!S) | (A1&S)"; }
    }
    cell (nand2) {
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B)"; }
    }
    cell (follows_a) {
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (X) { direction : output; function : "A"; }
    }
    cell (dfrtp) {
        ff ("IQ", "IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
        pin (CLK) { clock : true; direction : input; }
        pin (D) { direction : input; }
        pin (RESET_B) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; }
    }
    cell (dfsbp) {
        ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; preset : "!SET_B"; }
        pin (CLK) { clock : true; direction : input; }
        pin (D) { direction : input; }
        pin (SET_B) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; }
        pin (Q_N) { direction : output; function : "IQ_N"; }
    }
    cell (dfrbn) {
        ff ("IQ", "IQ_N") { clear : "!RESET_B"; clocked_on : "!CLK_N"; next_state : "D"; }
        pin (CLK_N) { clock : true; direction : input; }
        pin (D) { direction : input; }
        pin (RESET_B) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; }
    }
    cell (dlxtp) {
        latch ("IQ", "IQ_N") { data_in : "D"; enable : "GATE"; }
        pin (D) { direction : input; }
        pin (GATE) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; }
    }
}
