library (case_default_only) {
  cell (case_inv) {
    pin (A) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0.002"); }
        fall_power (scalar) { values ("0.003"); }
      }
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.004"); }
        fall_power (scalar) { values ("0.005"); }
      }
    }
  }
}
