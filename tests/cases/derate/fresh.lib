/*
 * Made-up fresh library for the derate tests, not from any run.
 * Its aged partner is aged.lib, on another index so that every ratio needs interpolation.
 */
library (derate_fresh) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.7;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.5, 2, 8");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.29;
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 8;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("50, 56, 80", \
                  "53, 60, 85", \
                  "64, 72, 100");
        }
        cell_fall (delay_3x3) {
          values ("48, 55, 82", \
                  "52, 58, 88", \
                  "61, 70, 104");
        }
        rise_transition (delay_3x3) {
          values ("10, 20, 60", \
                  "11, 21, 61", \
                  "14, 24, 64");
        }
        fall_transition (delay_3x3) {
          values ("9, 18, 52", \
                  "10, 19, 53", \
                  "13, 22, 56");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
    }
  }
  cell (TESTINVx1) {
    area : 0.04;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("10, 14, 30", \
                  "13, 18, 35", \
                  "21, 27, 46");
        }
        cell_fall (delay_3x3) {
          values ("8, 11, 25", \
                  "11, 15, 29", \
                  "18, 23, 40");
        }
        rise_transition (delay_3x3) {
          values ("6, 12, 40", \
                  "8, 14, 42", \
                  "15, 20, 47");
        }
        fall_transition (delay_3x3) {
          values ("5, 10, 33", \
                  "7, 12, 35", \
                  "13, 17, 40");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.4;
    }
  }
}
