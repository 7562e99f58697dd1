library (bad) {
    time_unit : "1ns";
    /* comment that never closes
    cell (a) { area : 1.0; }
}
