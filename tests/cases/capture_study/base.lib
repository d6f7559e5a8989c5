/*
 * Made-up library for the capture study tests, not from any run.
 * Every table value in it is written once, so a test can move one value by replacing its text.
 */
library (capture_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (case_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  power_lut_template (case_power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  lu_table_template (case_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40");
    index_2 ("20, 80");
  }
  lu_table_template (case_mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("10, 40");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    cell_leakage_power : 172.5;
    leakage_power () {
      value : 144.51;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 200.49;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay_2x3) {
          values ( \
            "20.11, 22.12, 25.13", \
            "24.14, 26.15, 29.16" \
          );
        }
        cell_fall (case_delay_2x3) {
          values ( \
            "21.21, 23.22, 26.23", \
            "25.24, 27.25, 30.26" \
          );
        }
        rise_transition (case_delay_2x3) {
          values ( \
            "8.31, 11.32, 16.33", \
            "8.34, 11.35, 16.36" \
          );
        }
        fall_transition (case_delay_2x3) {
          values ( \
            "7.41, 10.42, 15.43", \
            "7.44, 10.45, 15.46" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (case_power_2x3) {
          values ( \
            "0.971, 0.972, 0.973", \
            "0.974, 0.975, 0.976" \
          );
        }
        fall_power (case_power_2x3) {
          values ( \
            "0.881, 0.882, 0.883", \
            "0.884, 0.885, 0.886" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.46985;
      rise_capacitance : 0.46875;
      fall_capacitance : 0.46985;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        sdf_cond : "D";
        when : "D";
        rise_constraint (case_mpw_2) {
          values ("36.91, 41.92");
        }
        fall_constraint (case_mpw_2) {
          values ("19.93, 24.94");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.542667;
      rise_capacitance : 0.542667;
      fall_capacitance : 0.541896;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_2x2) {
          values ( \
            "-3.51, 1.52", \
            "-6.53, -1.54" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          values ( \
            "11.61, 16.62", \
            "9.63, 14.64" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_2x2) {
          values ( \
            "10.71, 3.72", \
            "13.73, 6.74" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          values ( \
            "2.81, -4.82", \
            "5.83, -1.84" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
