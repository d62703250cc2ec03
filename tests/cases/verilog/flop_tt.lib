library (brenka_flop_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  cell (brenka_dfsp_1) {
    area : 48.9888;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0021;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0.051, 0.047, 0.040", "0.062, 0.058, 0.051", "0.095, 0.091, 0.084");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0.072, 0.068, 0.061", "0.083, 0.079, 0.072", "0.116, 0.112, 0.105");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.021, -0.017, -0.010", "-0.032, -0.028, -0.021", "-0.065, -0.061, -0.054");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("-0.012, -0.008, -0.001", "-0.023, -0.019, -0.012", "-0.056, -0.052, -0.045");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.241, 0.302, 0.398", "0.253, 0.312, 0.409", "0.288, 0.347, 0.444");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.031, 0.104, 0.228", "0.032, 0.105, 0.229", "0.036, 0.108, 0.231");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.228, 0.279, 0.356", "0.239, 0.287, 0.366", "0.271, 0.321, 0.398");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.027, 0.079, 0.171", "0.028, 0.080, 0.172", "0.031, 0.083, 0.175");
        }
      }
    }
  }
}
