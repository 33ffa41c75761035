/* Test library of the fulcrum_rh sequential cells, typ_1p20V_25C: every table entry differs */
library (fulcrum_sequential_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06");
    index_2 ("0.003, 0.006, 0.012, 0.024");
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06");
    index_2 ("0.003, 0.006, 0.012, 0.024");
  }
  cell (DIV23) {
    area : 58.0608;
    cell_leakage_power : 130.0;
    leakage_power () { value : 141.0; when : "CLK & MC"; }
    leakage_power () { value : 119.0; when : "!CLK & !MC"; }
    statetable ("CLK MC", "N1 N2") {
      table : "R  L : L L : H L, \
               R  L : H L : H H, \
               R  L : H H : L L, \
               R  L : L H : L L, \
               R  H : L L : H L, \
               R  H : H L : H H, \
               R  H : H H : H L, \
               R  H : L H : H L, \
               ~R - : - - : N N";
    }
    pin (N1) { direction : internal; internal_node : "N1"; }
    pin (N2) { direction : internal; internal_node : "N2"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00440;
      max_transition : 0.1;
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00150;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0200"); }
        fall_constraint (scalar) { values ("0.0200"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0100"); }
        fall_constraint (scalar) { values ("0.0100"); }
      }
    }
    pin (Y) {
      direction : output;
      function : "N2 & CLK";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0850, 0.0860, 0.0870, 0.0880", \
          "0.0950, 0.0960, 0.0970, 0.0980", \
          "0.1050, 0.1060, 0.1070, 0.1080" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0215, 0.0225, 0.0235, 0.0245", \
          "0.0315, 0.0325, 0.0335, 0.0345", \
          "0.0415, 0.0425, 0.0435, 0.0445" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1150, 0.1160, 0.1170, 0.1180", \
          "0.1250, 0.1260, 0.1270, 0.1280", \
          "0.1350, 0.1360, 0.1370, 0.1380" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0315, 0.0325, 0.0335, 0.0345", \
          "0.0415, 0.0425, 0.0435, 0.0445", \
          "0.0515, 0.0525, 0.0535, 0.0545" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0052, 0.0062, 0.0072, 0.0082", \
          "0.0152, 0.0162, 0.0172, 0.0182", \
          "0.0252, 0.0262, 0.0272, 0.0282" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0034, 0.0044, 0.0054, 0.0064", \
          "0.0134, 0.0144, 0.0154, 0.0164", \
          "0.0234, 0.0244, 0.0254, 0.0264" );
        }
      }
    }
  }
  cell (TFF_R) {
    area : 72.5760;
    cell_leakage_power : 80.0;
    leakage_power () { value : 91.0; when : "IQ"; }
    leakage_power () { value : 69.0; when : "!IQ"; }
    ff (IQ, IQN) {
      next_state : "IQN";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00260;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.0600"); }
        fall_constraint (scalar) { values ("0.0500"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00210;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("0.0300"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("0.0150"); }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.0400"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1050, 0.1060, 0.1070, 0.1080", \
          "0.1150, 0.1160, 0.1170, 0.1180", \
          "0.1250, 0.1260, 0.1270, 0.1280" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0225, 0.0235, 0.0245, 0.0255", \
          "0.0325, 0.0335, 0.0345, 0.0355", \
          "0.0425, 0.0435, 0.0445, 0.0455" );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1250, 0.1260, 0.1270, 0.1280", \
          "0.1350, 0.1360, 0.1370, 0.1380", \
          "0.1450, 0.1460, 0.1470, 0.1480" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0325, 0.0335, 0.0345, 0.0355", \
          "0.0425, 0.0435, 0.0445, 0.0455", \
          "0.0525, 0.0535, 0.0545, 0.0555" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0650, 0.0660, 0.0670, 0.0680", \
          "0.0750, 0.0760, 0.0770, 0.0780", \
          "0.0850, 0.0860, 0.0870, 0.0880" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0335, 0.0345, 0.0355, 0.0365", \
          "0.0435, 0.0445, 0.0455, 0.0465", \
          "0.0535, 0.0545, 0.0555, 0.0565" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0062, 0.0072, 0.0082, 0.0092", \
          "0.0162, 0.0172, 0.0182, 0.0192", \
          "0.0262, 0.0272, 0.0282, 0.0292" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0044, 0.0054, 0.0064, 0.0074", \
          "0.0144, 0.0154, 0.0164, 0.0174", \
          "0.0244, 0.0254, 0.0264, 0.0274" );
        }
      }
    }
  }
}
