/*
 * Made-up aged library for the derate tests, not from any run.
 * Drift parameters params/bti_assumed.toml (sha256 not recorded, test case): assumed, uncalibrated.
 */
library (derate_aged) {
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
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 40, 80");
    index_2 ("0.5, 1, 4, 8");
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
        cell_rise (delay_4x4) {
          values ("52.5, 56.16, 69.76, 88", \
                  "54.57, 56.8289, 71.9889, 89.0167", \
                  "61.2, 63.84, 87.2, 99", \
                  "70.4, 72, 87.84, 108");
        }
        cell_fall (delay_4x4) {
          values ("50.88, 51.8433, 65.92, 85.28", \
                  "50.8133, 48.9778, 67.2933, 88.2", \
                  "58.3, 60.7733, 76.7911, 98.9333", \
                  "64.66, 66.56, 85.4, 114.4");
        }
        rise_transition (delay_4x4) {
          values ("11, 16, 42, 64", \
                  "11, 16, 42, 64", \
                  "13, 18, 44, 66", \
                  "15, 20, 46, 68");
        }
        fall_transition (delay_4x4) {
          values ("10, 14, 37, 56", \
                  "10, 14, 37, 56", \
                  "12, 16, 39, 58", \
                  "14, 18, 41, 60");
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
        cell_rise (delay_4x4) {
          index_1 ("5, 10, 40, 80");
          index_2 ("0.5, 1, 4, 8");
          values ("10.5, 12.0133, 20.88, 31.8", \
                  "11.77, 13.44, 22.2322, 32.3", \
                  "16.92, 18.6656, 29.04, 40.9867", \
                  "22.47, 26.45, 35.6667, 48.76");
        }
        cell_fall (delay_4x4) {
          values ("8.08, 8.91, 16.92, 25.25", \
                  "9.09, 10.01, 16.83, 26.86", \
                  "12, 14.63, 22.8933, 32.34", \
                  "18.36, 19.6667, 28.38, 40.4");
        }
        rise_transition (delay_4x4) {
          values ("7, 10, 27, 45", \
                  "7, 10, 27, 45", \
                  "11, 14, 31, 49", \
                  "17, 20, 37, 55");
        }
        fall_transition (delay_4x4) {
          values ("6, 8, 22, 37", \
                  "6, 8, 22, 37", \
                  "10, 12, 26, 41", \
                  "15, 17, 31, 46");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.4;
    }
  }
}
