library (zipfa_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (zipfa_test) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.010, 0.020, 0.030", "0.111, 0.122, 0.133");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.025, 0.035", "0.116, 0.127, 0.138");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.010, 0.020, 0.030", "0.211, 0.222, 0.233");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.025, 0.035", "0.216, 0.227, 0.238");
        }
      }
    }
  }
  cell (zipfa_off_grid) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.010, 0.020", "0.030, 0.040");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
  }
  cell (zipfa_dynamic_slow_first) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Y_N) {
      direction : output;
      function : "!(CLK & A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.321");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.123");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.333");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.444");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.333");
        }
      }
    }
  }
  cell (zipfa_dynamic_slow_last) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Y_N) {
      direction : output;
      function : "!(CLK & A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.123");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.321");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.333");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.444");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.100, 0.333");
        }
      }
    }
  }
}
