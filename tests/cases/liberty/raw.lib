library (knotrow_macro_case) {
  comment : "";
  time_unit : "1ns";
  nom_voltage : 1.08;
  lu_table_template(template_1) {
    variable_1 : total_output_net_capacitance;
    index_1("0.00100,  0.10000");
  }
  type ("chal_len") {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
  }
  type ("chal_rows") {
    base_type : array;
    data_type : bit;
    bit_width : 20;
    bit_from : 19;
    bit_to : 0;
  }
  type ("response") {
    base_type : array;
    data_type : bit;
    bit_width : 16;
    bit_from : 15;
    bit_to : 0;
  }
  type ("sa_out") {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }
  cell ("knotrow_macro") {
    area : 100.0 
    pin("start") {
      direction : input;
      capacitance : 0.0040;
      timing() {
        related_pin : "clk_logic";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
        fall_constraint(scalar) {
          values("0.20000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
        fall_constraint(scalar) {
          values("0.40000");
        }
      }
      timing() {
        related_pin : "clk_wake";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
        fall_constraint(scalar) {
          values("0.20000");
        }
      }
      timing() {
        related_pin : "clk_wake";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
        fall_constraint(scalar) {
          values("0.40000");
        }
      }
    }
    pin("chal_bg") {
      direction : input;
      capacitance : 0.0040;
      timing() {
        related_pin : "clk_logic";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
        fall_constraint(scalar) {
          values("0.20000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
        fall_constraint(scalar) {
          values("0.40000");
        }
      }
    }
    pin("chal_mode") {
      direction : input;
      capacitance : 0.0040;
      timing() {
        related_pin : "clk_logic";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.12000");
        }
        fall_constraint(scalar) {
          values("0.21000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.32000");
        }
        fall_constraint(scalar) {
          values("0.41000");
        }
      }
    }
    pin("selftest") {
      direction : input;
      capacitance : 0.0040;
      timing() {
        related_pin : "clk_logic";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
        fall_constraint(scalar) {
          values("0.20000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
        fall_constraint(scalar) {
          values("0.40000");
        }
      }
    }
    pin("wake_clr_n") {
      direction : input;
      capacitance : 0.0040;
      timing() {
        related_pin : "clk_wake";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
      }
      timing() {
        related_pin : "clk_wake";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : hold_rising;
        rise_constraint(scalar) {
          values("0.10000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : setup_rising;
        rise_constraint(scalar) {
          values("0.30000");
        }
      }
    }
    pin("clk_logic") {
      direction : input;
      clock : true;
      capacitance : 0.0300;
      timing() {
        timing_sense : positive_unate;
        timing_type : min_clock_tree_path;
        cell_rise(scalar) {
          values("0.50000");
        }
      }
      timing() {
        timing_sense : positive_unate;
        timing_type : max_clock_tree_path;
        cell_rise(scalar) {
          values("0.60000");
        }
      }
    }
    pin("clk_wake") {
      direction : input;
      clock : true;
      capacitance : 0.0300;
      timing() {
        timing_sense : positive_unate;
        timing_type : min_clock_tree_path;
        cell_rise(scalar) {
          values("0.10000");
        }
      }
      timing() {
        timing_sense : positive_unate;
        timing_type : max_clock_tree_path;
        cell_rise(scalar) {
          values("0.15000");
        }
      }
    }
    pin("iso_n") {
      direction : input;
      capacitance : 0.0400;
    }
    pin("awake") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "clk_wake";
        timing_type : rising_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("0.30000,0.40000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : rising_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("0.30000,0.40000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
    }
    pin("valid") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "clk_logic";
        timing_type : rising_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("1.00000,2.00000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
      timing() {
        related_pin : "clk_logic";
        timing_type : falling_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("1.00000,2.00000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
      timing() {
        related_pin : "iso_n";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall(template_1) {
          index_1("0.00100,  0.10000");
          values("0.20000,0.30000");
        }
        fall_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
      timing() {
        related_pin : "clk_wake";
        timing_type : rising_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("1.00000,2.00000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
      timing() {
        related_pin : "clk_wake";
        timing_type : falling_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("1.00000,2.00000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
    }
    pin("ready") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "clk_logic";
        timing_type : rising_edge;
        cell_rise(template_1) {
          index_1("0.00100,  0.10000");
          values("1.00000,2.00000");
        }
        rise_transition(template_1) {
          index_1("0.00100,  0.10000");
          values("0.10000,0.50000");
        }
      }
    }
    pin("sleep") {
      direction : output;
      capacitance : 0.0000;
    }
    bus("chal_len") {
      bus_type : chal_len;
      direction : input;
      capacitance : 0.0000;
      pin("chal_len[2]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_len[1]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_len[0]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
    }
    bus("chal_rows") {
      bus_type : chal_rows;
      direction : input;
      capacitance : 0.0000;
      pin("chal_rows[19]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[18]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[17]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[16]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[15]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[14]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[13]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[12]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[11]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[10]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[9]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[8]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[7]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[6]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[5]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[4]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[3]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[2]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[1]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
      pin("chal_rows[0]") {
        direction : input;
        capacitance : 0.0040;
        timing() {
          related_pin : "clk_logic";
          timing_type : hold_rising;
          rise_constraint(scalar) {
            values("0.10000");
          }
          fall_constraint(scalar) {
            values("0.20000");
          }
        }
        timing() {
          related_pin : "clk_logic";
          timing_type : setup_rising;
          rise_constraint(scalar) {
            values("0.30000");
          }
          fall_constraint(scalar) {
            values("0.40000");
          }
        }
      }
    }
    bus("response") {
      bus_type : response;
      direction : output;
      capacitance : 0.0000;
      pin("response[15]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[14]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[13]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[12]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[11]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[10]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[9]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[8]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[7]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[6]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[5]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[4]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[3]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[2]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[1]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
      pin("response[0]") {
        direction : output;
        capacitance : 0.0000;
        timing() {
          related_pin : "clk_logic";
          timing_type : rising_edge;
          cell_rise(template_1) {
            index_1("0.00100,  0.10000");
            values("1.00000,2.00000");
          }
          rise_transition(template_1) {
            index_1("0.00100,  0.10000");
            values("0.10000,0.50000");
          }
        }
      }
    }
    bus("sa_out") {
      bus_type : sa_out;
      direction : input;
      capacitance : 0.0000;
      pin("sa_out[1]") {
        direction : input;
      }
      pin("sa_out[0]") {
        direction : input;
      }
    }
  }
}
