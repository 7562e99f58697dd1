library (bad) {
    cell (a) {
        pin (Q) {
            timing () {
                cell_rise (t) {
                    index_1 ("0.01, 1.5");
                    values ("0.1, 0.2x");
                }
            }
        }
    }
}
