/* An attribute without its colon on line 9. */
library (garbled) {
    cell ("test_dff") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when "SCE";
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
            }
        }
    }
}
