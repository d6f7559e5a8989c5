/*
 * Constraint tables of DFFHQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R written by hand
 * for the tests of fuage check constraint.
 * Every table has corners that all differ. hold_rising rise_constraint is the setup_rising
 * rise_constraint table transposed under a template whose variables come in the other order, and
 * hold_rising fall_constraint carries its own index. ICGx1's unconditioned ENA groups repeat the
 * tables of its when !SE groups, as the characterisation writes them.
 */
library (constraint_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (case_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 30, 330");
    index_2 ("40, 60, 300");
  }
  lu_table_template (case_constraint_swapped) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("40, 60, 300");
    index_2 ("10, 30, 330");
  }
  lu_table_template (case_constraint_own) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (case_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("10, 30, 330");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (case_mpw_3) {
          values ("2, 6, 36");
        }
        fall_constraint (case_mpw_3) {
          values ("3, 7, 37");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (case_mpw_3) {
          values ("4, 8, 38");
        }
        fall_constraint (case_mpw_3) {
          values ("5, 9, 39");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_swapped) {
          values ( \
            "1, 4, 5", \
            "2, 8, 32", \
            "3, 16, 64" \
          );
        }
        fall_constraint (case_constraint_own) {
          index_1 ("10, 30, 330");
          index_2 ("40, 60, 300");
          values ( \
            "10, 20, 30", \
            "40, 80, 160", \
            "50, 320, 640" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_3x3) {
          values ( \
            "1, 2, 3", \
            "4, 8, 16", \
            "5, 32, 64" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "-1, -2, -3", \
            "-4, -8, -16", \
            "-5, -32, -64" \
          );
        }
      }
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (case_mpw_3) {
          values ("12, 16, 46");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (case_mpw_3) {
          values ("14, 18, 48");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (case_constraint_3x3) {
          values ( \
            "3, 5, 7", \
            "4, 9, 20", \
            "6, 11, 41" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "-8, -7, -2", \
            "-9, -6, -1", \
            "-13, -10, -4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (case_constraint_3x3) {
          values ( \
            "0, -1, -9", \
            "2, -3, -12", \
            "30, 20, -14" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "14, 13, 30", \
            "16, 15, 33", \
            "44, 40, 25" \
          );
        }
      }
    }
  }
  cell (ICGx1_ASAP7_75t_R) {
    pin (ENA) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (case_constraint_3x3) {
          values ( \
            "40, 39, 45", \
            "41, 43, 52", \
            "47, 50, 61" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "33, 34, 38", \
            "35, 36, 42", \
            "39, 41, 49" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        rise_constraint (case_constraint_3x3) {
          values ( \
            "-30, -31, -36", \
            "-32, -34, -40", \
            "-37, -39, -47" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "-24, -25, -29", \
            "-26, -27, -33", \
            "-30, -32, -38" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_3x3) {
          values ( \
            "40, 39, 45", \
            "41, 43, 52", \
            "47, 50, 61" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "33, 34, 38", \
            "35, 36, 42", \
            "39, 41, 49" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_3x3) {
          values ( \
            "-30, -31, -36", \
            "-32, -34, -40", \
            "-37, -39, -47" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          values ( \
            "-24, -25, -29", \
            "-26, -27, -33", \
            "-30, -32, -38" \
          );
        }
      }
    }
  }
}
