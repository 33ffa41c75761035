/* Test library of fulcrum_rh cells, typ_1p20V_25C: every table entry differs */
library (fulcrum_case_typ_1p20V_25C) {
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
  cell (INV_X1) {
    area : 7.2576;
    cell_leakage_power : 50.0;
    leakage_power () { value : 61.0; when : "A"; }
    leakage_power () { value : 39.0; when : "!A"; }
    pin (A) {
      direction : input;
      capacitance : 0.00300;
      rise_capacitance : 0.00310;
      fall_capacitance : 0.00290;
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
          "0.0400, 0.0410, 0.0420, 0.0430", \
          "0.0500, 0.0510, 0.0520, 0.0530", \
          "0.0600, 0.0610, 0.0620, 0.0630" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0200, 0.0210, 0.0220, 0.0230", \
          "0.0300, 0.0310, 0.0320, 0.0330", \
          "0.0400, 0.0410, 0.0420, 0.0430" );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0600, 0.0610, 0.0620, 0.0630", \
          "0.0700, 0.0710, 0.0720, 0.0730", \
          "0.0800, 0.0810, 0.0820, 0.0830" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0300, 0.0310, 0.0320, 0.0330", \
          "0.0400, 0.0410, 0.0420, 0.0430", \
          "0.0500, 0.0510, 0.0520, 0.0530" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0007, 0.0017, 0.0027, 0.0037", \
          "0.0107, 0.0117, 0.0127, 0.0137", \
          "0.0207, 0.0217, 0.0227, 0.0237" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0009, 0.0019, 0.0029, 0.0039", \
          "0.0109, 0.0119, 0.0129, 0.0139", \
          "0.0209, 0.0219, 0.0229, 0.0239" );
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
    cell_leakage_power : 120.0;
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
      capacitance : 0.00420;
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
          "0.0800, 0.0810, 0.0820, 0.0830", \
          "0.0900, 0.0910, 0.0920, 0.0930", \
          "0.1000, 0.1010, 0.1020, 0.1030" );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0210, 0.0220, 0.0230, 0.0240", \
          "0.0310, 0.0320, 0.0330, 0.0340", \
          "0.0410, 0.0420, 0.0430, 0.0440" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.1200, 0.1210, 0.1220, 0.1230", \
          "0.1300, 0.1310, 0.1320, 0.1330", \
          "0.1400, 0.1410, 0.1420, 0.1430" );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0310, 0.0320, 0.0330, 0.0340", \
          "0.0410, 0.0420, 0.0430, 0.0440", \
          "0.0510, 0.0520, 0.0530, 0.0540" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0051, 0.0061, 0.0071, 0.0081", \
          "0.0151, 0.0161, 0.0171, 0.0181", \
          "0.0251, 0.0261, 0.0271, 0.0281" );
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.003, 0.006, 0.012, 0.024");
          values ( \
          "0.0033, 0.0043, 0.0053, 0.0063", \
          "0.0133, 0.0143, 0.0153, 0.0163", \
          "0.0233, 0.0243, 0.0253, 0.0263" );
        }
      }
    }
  }
}
