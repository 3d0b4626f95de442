/* Small library for the parser and header tests; every number is made up. */
library ("small_tt") {
  define (made_up_attribute, cell, string);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  default_operating_conditions : "typical";
  operating_conditions ("typical") {
    process : 1;
    temperature : 25;
    voltage : 1.5;
    tree_type : "balanced_tree";
  }
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  voltage_map ("PWR", 1.5);
  voltage_map ("GND", 0);
  lu_table_template ("ramp_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform ("ramp_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.1, 1");
    index_2 ("0, 1");
    values ("0, 0.2", \
            "0, 2");
  }
  lu_table_template ("delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("check_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.5");
  }
  // a flop with one delay arc and one constraint
  cell ("small_flop") {
    area : 10.5;
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    ff ("IQ", "IQ_N") {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint ("check_2") {
          values ("0.1, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        cell_fall ("delay_2x3") {
          values ("0.31, 0.32, 0.33", "0.41, 0.42, 0.43");
        }
      }
    }
  }
}
