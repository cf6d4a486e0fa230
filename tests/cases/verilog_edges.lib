/* Arcs with one edge or both, for the Verilog model writer */
library (verilog_edges) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (delay3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (demo_edges) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(A&!B)^C";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay3x3) {
          values ("0.11, 0.12, 0.13", "0.19, 0.2, 0.21", "0.27, 0.28, 0.29");
        }
        rise_transition (delay3x3) {
          values ("0.05, 0.06, 0.07", "0.08, 0.09, 0.1", "0.11, 0.12, 0.13");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_fall (delay3x3) {
          values ("0.21, 0.22, 0.23", "0.29, 0.3, 0.31", "0.37, 0.38, 0.39");
        }
        fall_transition (delay3x3) {
          values ("0.05, 0.06, 0.07", "0.08, 0.09, 0.1", "0.11, 0.12, 0.13");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        cell_rise (delay3x3) {
          values ("0.31, 0.32, 0.33", "0.39, 0.4, 0.41", "0.47, 0.48, 0.49");
        }
        rise_transition (delay3x3) {
          values ("0.05, 0.06, 0.07", "0.08, 0.09, 0.1", "0.11, 0.12, 0.13");
        }
        cell_fall (delay3x3) {
          values ("0.41, 0.42, 0.43", "0.49, 0.5, 0.51", "0.57, 0.58, 0.59");
        }
        fall_transition (delay3x3) {
          values ("0.05, 0.06, 0.07", "0.08, 0.09, 0.1", "0.11, 0.12, 0.13");
        }
      }
    }
  }
}
