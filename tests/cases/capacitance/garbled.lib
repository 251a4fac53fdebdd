library (garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (um_fa_gla_1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0018, 0.002);
      fall_capacitance : 0.0021;
      fall_capacitance_range (0.00189, 0.0021);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      rise_capacitance_range (0.00225, 0.0025);
      fall_capacitance : 0.0024;
      fall_capacitance_range (0.00216, 0.0024);
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0027, 0.003);
      fall_capacitance : 0.0032
      }
      fall_capacitance_range (0.00288, 0.0032);
    }
  }
  cell (um_fa_mirror_1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.0063;
      rise_capacitance : 0.006;
      rise_capacitance_range (0.0054, 0.006);
      fall_capacitance : 0.0063;
      fall_capacitance_range (0.00567, 0.0063);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.007;
      rise_capacitance : 0.007;
      rise_capacitance_range (0.0063, 0.007);
      fall_capacitance : 0.0068;
      fall_capacitance_range (0.00612, 0.0068);
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.0066;
      rise_capacitance : 0.0066;
      rise_capacitance_range (0.00594, 0.0066);
      fall_capacitance : 0.0064;
      fall_capacitance_range (0.00576, 0.0064);
    }
  }
  cell (um_fa_hampel_1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.0105;
      rise_capacitance : 0.008;
      rise_capacitance_range (0.0072, 0.008);
      fall_capacitance : 0.0105;
      fall_capacitance_range (0.00945, 0.0105);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.012;
      rise_capacitance : 0.01;
      rise_capacitance_range (0.009, 0.01);
      fall_capacitance : 0.012;
      fall_capacitance_range (0.0108, 0.012);
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.016;
      rise_capacitance : 0.012;
      rise_capacitance_range (0.0108, 0.012);
      fall_capacitance : 0.016;
      fall_capacitance_range (0.0144, 0.016);
    }
  }
}
