library (bad) {
    time_unit : "1ns";
    area : 1.0 @ 2;
}
