library (case_two_related) {
  cell (case_mux) {
    pin (Y) {
      direction : "output";
      function : "(A * S) + (B * !S)";
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        when : "S";
        rise_power (scalar) { values ("0.004"); }
        fall_power (scalar) { values ("0.005"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (scalar) { values ("0.0041"); }
        fall_power (scalar) { values ("0.0051"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDA";
        rise_power (scalar) { values ("0.0009"); }
        fall_power (scalar) { values ("0.0008"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VDD";
        rise_power (scalar) { values ("0.0042"); }
        fall_power (scalar) { values ("0.0052"); }
      }
    }
  }
}
