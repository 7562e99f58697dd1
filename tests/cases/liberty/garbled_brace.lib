library (bad) {
    cell (a) {
        area : 1.0;
    }
