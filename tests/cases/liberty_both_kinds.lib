/* A register clock pin with state-dependent and default power groups { */
library (case_both_kinds) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_dff) {
    area : 10.5;
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) {
          values ( \
            "0.011" \
          );
        }
        fall_power (scalar) {
          values ("0.021");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.011"); }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.0110" \
          );
        }
        fall_power (scalar) { values ("0.0207"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      /* a brace in a comment } and a string with a brace */
      comment : "{ not a group }";
    }
  }
}
