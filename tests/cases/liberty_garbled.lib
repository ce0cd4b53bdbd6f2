library (case_garbled) {
  cell (case_dff) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.021");
      }
      internal_power () {
        rise_power (scalar) { values ("0.0110"); }
      }
    }
  }
}
