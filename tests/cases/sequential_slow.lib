/* Test library of the fulcrum_rh sequential cells, slow_1p08V_125C: every table entry differs */
library (fulcrum_sequential_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125.0;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125.0;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 140.0;
    leakage_power () { value : 151.0; when : "CLK & MC"; }
    leakage_power () { value : 129.0; when : "!CLK & !MC"; }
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
      capacitance : 0.00420;
      max_transition : 0.1;
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00130;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0400"); }
        fall_constraint (scalar) { values ("0.0400"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0200"); }
        fall_constraint (scalar) { values ("0.0200"); }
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
          "0.1850, 0.1860, 0.1870, 0.1880", \
          "0.1950, 0.1960, 0.1970, 0.1980", \
          "0.2050, 0.2060, 0.2070, 0.2080" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1215, 0.1225, 0.1235, 0.1245", \
          "0.1315, 0.1325, 0.1335, 0.1345", \
          "0.1415, 0.1425, 0.1435, 0.1445" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.2150, 0.2160, 0.2170, 0.2180", \
          "0.2250, 0.2260, 0.2270, 0.2280", \
          "0.2350, 0.2360, 0.2370, 0.2380" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1315, 0.1325, 0.1335, 0.1345", \
          "0.1415, 0.1425, 0.1435, 0.1445", \
          "0.1515, 0.1525, 0.1535, 0.1545" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1052, 0.1062, 0.1072, 0.1082", \
          "0.1152, 0.1162, 0.1172, 0.1182", \
          "0.1252, 0.1262, 0.1272, 0.1282" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1034, 0.1044, 0.1054, 0.1064", \
          "0.1134, 0.1144, 0.1154, 0.1164", \
          "0.1234, 0.1244, 0.1254, 0.1264" );
        }
      }
    }
  }
  cell (TFF_R) {
    area : 72.5760;
    cell_leakage_power : 90.0;
    leakage_power () { value : 101.0; when : "IQ"; }
    leakage_power () { value : 79.0; when : "!IQ"; }
    ff (IQ, IQN) {
      next_state : "IQN";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00240;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.1600"); }
        fall_constraint (scalar) { values ("0.1500"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00190;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("0.1300"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("0.1150"); }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.1400"); }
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
          "0.2050, 0.2060, 0.2070, 0.2080", \
          "0.2150, 0.2160, 0.2170, 0.2180", \
          "0.2250, 0.2260, 0.2270, 0.2280" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1225, 0.1235, 0.1245, 0.1255", \
          "0.1325, 0.1335, 0.1345, 0.1355", \
          "0.1425, 0.1435, 0.1445, 0.1455" );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.2250, 0.2260, 0.2270, 0.2280", \
          "0.2350, 0.2360, 0.2370, 0.2380", \
          "0.2450, 0.2460, 0.2470, 0.2480" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1325, 0.1335, 0.1345, 0.1355", \
          "0.1425, 0.1435, 0.1445, 0.1455", \
          "0.1525, 0.1535, 0.1545, 0.1555" );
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
          "0.1650, 0.1660, 0.1670, 0.1680", \
          "0.1750, 0.1760, 0.1770, 0.1780", \
          "0.1850, 0.1860, 0.1870, 0.1880" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1335, 0.1345, 0.1355, 0.1365", \
          "0.1435, 0.1445, 0.1455, 0.1465", \
          "0.1535, 0.1545, 0.1555, 0.1565" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1062, 0.1072, 0.1082, 0.1092", \
          "0.1162, 0.1172, 0.1182, 0.1192", \
          "0.1262, 0.1272, 0.1282, 0.1292" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1044, 0.1054, 0.1064, 0.1074", \
          "0.1144, 0.1154, 0.1164, 0.1174", \
          "0.1244, 0.1254, 0.1264, 0.1274" );
        }
      }
    }
  }
}
