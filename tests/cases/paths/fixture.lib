/* path check fixture: constant tables, every delay and transition by hand */
library (fixture) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 32");
    index_2 ("1, 140");
  }
  cell (cml_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 10;
    }
    pin (A_N) {
      direction : input;
      capacitance : 10;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("5, 5", "5, 5");
        }
        rise_transition (delay_template) {
          values ("6, 6", "6, 6");
        }
        cell_fall (delay_template) {
          values ("4, 4", "4, 4");
        }
        fall_transition (delay_template) {
          values ("6, 6", "6, 6");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("5, 5", "5, 5");
        }
        rise_transition (delay_template) {
          values ("6, 6", "6, 6");
        }
        cell_fall (delay_template) {
          values ("4, 4", "4, 4");
        }
        fall_transition (delay_template) {
          values ("6, 6", "6, 6");
        }
      }
    }
  }
  cell (cml_dff) {
    area : 1;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 10;
    }
    pin (D_N) {
      direction : input;
      capacitance : 10;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 8;
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 8;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("15, 15", "15, 15");
        }
        rise_transition (delay_template) {
          values ("9, 9", "9, 9");
        }
        cell_fall (delay_template) {
          values ("16, 16", "16, 16");
        }
        fall_transition (delay_template) {
          values ("9, 9", "9, 9");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("15, 15", "15, 15");
        }
        rise_transition (delay_template) {
          values ("9, 9", "9, 9");
        }
        cell_fall (delay_template) {
          values ("16, 16", "16, 16");
        }
        fall_transition (delay_template) {
          values ("9, 9", "9, 9");
        }
      }
    }
  }
}
