/* Test library of fulcrum_rh cells, slow_1p08V_125C: every table entry differs */
library (fulcrum_case_slow_1p08V_125C) {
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
  cell (INV_X1) {
    area : 7.2576;
    cell_leakage_power : 60.0;
    leakage_power () { value : 71.0; when : "A"; }
    leakage_power () { value : 49.0; when : "!A"; }
    pin (A) {
      direction : input;
      capacitance : 0.00280;
      rise_capacitance : 0.00290;
      fall_capacitance : 0.00270;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1400, 0.1410, 0.1420, 0.1430", \
          "0.1500, 0.1510, 0.1520, 0.1530", \
          "0.1600, 0.1610, 0.1620, 0.1630" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1200, 0.1210, 0.1220, 0.1230", \
          "0.1300, 0.1310, 0.1320, 0.1330", \
          "0.1400, 0.1410, 0.1420, 0.1430" );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1600, 0.1610, 0.1620, 0.1630", \
          "0.1700, 0.1710, 0.1720, 0.1730", \
          "0.1800, 0.1810, 0.1820, 0.1830" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1300, 0.1310, 0.1320, 0.1330", \
          "0.1400, 0.1410, 0.1420, 0.1430", \
          "0.1500, 0.1510, 0.1520, 0.1530" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1007, 0.1017, 0.1027, 0.1037", \
          "0.1107, 0.1117, 0.1127, 0.1137", \
          "0.1207, 0.1217, 0.1227, 0.1237" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1009, 0.1019, 0.1029, 0.1039", \
          "0.1109, 0.1119, 0.1129, 0.1139", \
          "0.1209, 0.1219, 0.1229, 0.1239" );
        }
      }
    }
  }
  cell (TAP) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    is_tap_cell : true;
    cell_leakage_power : 0;
  }
  cell (DIV3_WN) {
    area : 53.2224;
    cell_leakage_power : 130.0;
    statetable ("CLK", "N1 N2") {
      table : "R  : L L : H L, \
               R  : H L : H H, \
               R  : H H : L L, \
               R  : L H : L L, \
               ~R : - - : N N";
    }
    pin (N1) { direction : internal; internal_node : "N1"; }
    pin (N2) { direction : internal; internal_node : "N2"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00400;
      max_transition : 0.1;
    }
    pin (Y) {
      direction : output;
      function : "N1 & (CLK | !N2)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1800, 0.1810, 0.1820, 0.1830", \
          "0.1900, 0.1910, 0.1920, 0.1930", \
          "0.2000, 0.2010, 0.2020, 0.2030" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1210, 0.1220, 0.1230, 0.1240", \
          "0.1310, 0.1320, 0.1330, 0.1340", \
          "0.1410, 0.1420, 0.1430, 0.1440" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.2200, 0.2210, 0.2220, 0.2230", \
          "0.2300, 0.2310, 0.2320, 0.2330", \
          "0.2400, 0.2410, 0.2420, 0.2430" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1310, 0.1320, 0.1330, 0.1340", \
          "0.1410, 0.1420, 0.1430, 0.1440", \
          "0.1510, 0.1520, 0.1530, 0.1540" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1051, 0.1061, 0.1071, 0.1081", \
          "0.1151, 0.1161, 0.1171, 0.1181", \
          "0.1251, 0.1261, 0.1271, 0.1281" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1033, 0.1043, 0.1053, 0.1063", \
          "0.1133, 0.1143, 0.1153, 0.1163", \
          "0.1233, 0.1243, 0.1253, 0.1263" );
        }
      }
    }
  }
}
