/* An unknown timing_sense on line 16. */
library (garbled) {
    cell ("test_dff") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : sideways;
            }
        }
    }
}
