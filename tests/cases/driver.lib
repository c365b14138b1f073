library (case_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  /* a template whose indices the tables take */
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("1, 4, 10");
  }
  cell (driver) {
    pin (pad) {
      direction : "output";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "1.0, 2.0, 4.5", \
            "1.2, 2.3, 4.9", \
            "2.0, 3.1, 6.0" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("1, 4, 10");
          values ( \
            "0.9, 1.7, 3.9", \
            "1.1, 1.9, 4.2", \
            "1.6, 2.6, 5.1" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ( \
            "7.0, 7.0, 7.0", \
            "7.0, 7.0, 7.0", \
            "7.0, 7.0, 7.0" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
    }
  }
}
