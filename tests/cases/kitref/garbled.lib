library (small) {
  delay_model : table_lookup;
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  cell (sg13g2_dfrbp_2) {
    cell_leakage_power : 9.0;
    leakage_power () {
      value : 9.0;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 0.567;
    leakage_power () {
      value : 0.5;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 0.6.25;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 0.4875;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    pin (CLK) {
      direction : input;
    }
  }
}
