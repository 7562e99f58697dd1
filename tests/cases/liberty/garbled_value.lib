library (bad) {
    cell (a) {
        area : ;
    }
}
