library (ogris_slow_1p08V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_voltage : 1.08 ;
  nom_temperature : 125 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 1.5 ;
  operating_conditions (slow_1p08V_125C) {
    process : 1 ;
    voltage : 1.08 ;
    temperature : 125 ;
  }
  default_operating_conditions : slow_1p08V_125C ;
  voltage_map (VDD, 1.08) ;
  voltage_map (VSS, 0) ;
  voltage_map (VDD1, 1.659) ;
  lu_table_template (ogris_slew_load) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.08, 0.32") ;
    index_2 ("0.002, 0.008, 0.032") ;
  }
  cell (ogris_cmos_buf_x1) {
    area : 12.0960 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.606 ;
    leakage_power () {
      when : "!A" ;
      value : 0.6083 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.6037 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004216 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.077, 0.1053, 0.21", \
          "0.1035, 0.1315, 0.2366", \
          "0.1846, 0.2137, 0.319") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0297, 0.0658, 0.2137", \
          "0.0298, 0.0659, 0.2136", \
          "0.0376, 0.0695, 0.2144") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0835, 0.1092, 0.1989", \
          "0.1094, 0.135, 0.225", \
          "0.1889, 0.2167, 0.3083") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0279, 0.0561, 0.1729", \
          "0.0281, 0.0563, 0.173", \
          "0.0364, 0.0618, 0.1745") ;
        }
      }
    }
  }
  cell (ogris_cmos_buf_x2) {
    area : 14.5152 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.9101 ;
    leakage_power () {
      when : "!A" ;
      value : 1.084 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.7364 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004228 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.064 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0922, 0.122, 0.2276", \
          "0.119, 0.1486, 0.2543", \
          "0.2138, 0.2449, 0.3503") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0317, 0.0664, 0.2132", \
          "0.0318, 0.0664, 0.2132", \
          "0.0407, 0.0708, 0.2136") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.1027, 0.1316, 0.2236", \
          "0.1288, 0.1575, 0.2497", \
          "0.2224, 0.2531, 0.346") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0327, 0.0605, 0.1755", \
          "0.0328, 0.0606, 0.1755", \
          "0.0409, 0.0659, 0.1764") ;
        }
      }
    }
  }
  cell (ogris_cmos_buf_x4) {
    area : 21.7728 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 1.82 ;
    leakage_power () {
      when : "!A" ;
      value : 2.167 ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.473 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008083 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.128 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0883, 0.1179, 0.2233", \
          "0.1151, 0.1444, 0.25", \
          "0.2078, 0.2386, 0.3439") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0311, 0.066, 0.213", \
          "0.0311, 0.066, 0.213", \
          "0.0404, 0.0706, 0.2135") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0983, 0.1267, 0.2183", \
          "0.1243, 0.1526, 0.2444", \
          "0.216, 0.2461, 0.3387") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0319, 0.0598, 0.1751", \
          "0.0319, 0.0599, 0.1752", \
          "0.0406, 0.0654, 0.1762") ;
        }
      }
    }
  }
  cell (ogris_cmos_buf_x8) {
    area : 36.2880 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 3.338 ;
    leakage_power () {
      when : "!A" ;
      value : 4.202 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.475 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01198 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.256 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.1004, 0.1311, 0.2372", \
          "0.1274, 0.1579, 0.264", \
          "0.2269, 0.2587, 0.3643") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0347, 0.0687, 0.2148", \
          "0.0347, 0.0688, 0.2147", \
          "0.0434, 0.0729, 0.2151") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.113, 0.1434, 0.2367", \
          "0.1392, 0.1694, 0.2628", \
          "0.2376, 0.2692, 0.3629") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0368, 0.0645, 0.1787", \
          "0.0368, 0.0647, 0.1788", \
          "0.0443, 0.0691, 0.1794") ;
        }
      }
    }
  }
  cell (ogris_cmos_clkbuf_x1) {
    area : 12.0960 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.606 ;
    leakage_power () {
      when : "!A" ;
      value : 0.6083 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.6037 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004216 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.077, 0.1053, 0.21", \
          "0.1035, 0.1315, 0.2366", \
          "0.1846, 0.2137, 0.319") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0297, 0.0658, 0.2137", \
          "0.0298, 0.0659, 0.2136", \
          "0.0376, 0.0695, 0.2144") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0835, 0.1092, 0.1989", \
          "0.1094, 0.135, 0.225", \
          "0.1889, 0.2167, 0.3083") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0279, 0.0561, 0.1729", \
          "0.0281, 0.0563, 0.173", \
          "0.0364, 0.0618, 0.1745") ;
        }
      }
    }
  }
  cell (ogris_cmos_clkbuf_x2) {
    area : 14.5152 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.9101 ;
    leakage_power () {
      when : "!A" ;
      value : 1.084 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.7364 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004228 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.064 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0922, 0.122, 0.2276", \
          "0.119, 0.1486, 0.2543", \
          "0.2138, 0.2449, 0.3503") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0317, 0.0664, 0.2132", \
          "0.0318, 0.0664, 0.2132", \
          "0.0407, 0.0708, 0.2136") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.1027, 0.1316, 0.2236", \
          "0.1288, 0.1575, 0.2497", \
          "0.2224, 0.2531, 0.346") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0327, 0.0605, 0.1755", \
          "0.0328, 0.0606, 0.1755", \
          "0.0409, 0.0659, 0.1764") ;
        }
      }
    }
  }
  cell (ogris_cmos_clkbuf_x4) {
    area : 21.7728 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 1.82 ;
    leakage_power () {
      when : "!A" ;
      value : 2.167 ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.473 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008083 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.128 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0883, 0.1179, 0.2233", \
          "0.1151, 0.1444, 0.25", \
          "0.2078, 0.2386, 0.3439") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0311, 0.066, 0.213", \
          "0.0311, 0.066, 0.213", \
          "0.0404, 0.0706, 0.2135") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0983, 0.1267, 0.2183", \
          "0.1243, 0.1526, 0.2444", \
          "0.216, 0.2461, 0.3387") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0319, 0.0598, 0.1751", \
          "0.0319, 0.0599, 0.1752", \
          "0.0406, 0.0654, 0.1762") ;
        }
      }
    }
  }
  cell (ogris_cmos_clkbuf_x8) {
    area : 38.7072 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 3.64 ;
    leakage_power () {
      when : "!A" ;
      value : 4.334 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.946 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01583 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.256 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0876, 0.1172, 0.2226", \
          "0.1144, 0.1437, 0.2493", \
          "0.2068, 0.2376, 0.3429") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0309, 0.0658, 0.2129", \
          "0.031, 0.0659, 0.2129", \
          "0.0403, 0.0704, 0.2134") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0975, 0.1259, 0.2174", \
          "0.1236, 0.1518, 0.2435", \
          "0.2149, 0.245, 0.3375") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0317, 0.0596, 0.175", \
          "0.0318, 0.0597, 0.175", \
          "0.0405, 0.0653, 0.1761") ;
        }
      }
    }
  }
  cell (ogris_cmos_inv_x1) {
    area : 7.2576 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.3019 ;
    leakage_power () {
      when : "!A" ;
      value : 0.133 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.4708 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004159 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0346, 0.0616, 0.1659", \
          "0.0601, 0.0879, 0.1927", \
          "0.1138, 0.1751, 0.3018") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0256, 0.0627, 0.2109", \
          "0.0336, 0.0637, 0.2109", \
          "0.0843, 0.1181, 0.2245") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0318, 0.0548, 0.1434", \
          "0.0574, 0.0819, 0.171", \
          "0.1135, 0.1694, 0.2833") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0202, 0.0497, 0.168", \
          "0.0286, 0.0513, 0.1679", \
          "0.0763, 0.1046, 0.1845") ;
        }
      }
    }
  }
  cell (ogris_cmos_inv_x2) {
    area : 9.6768 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.6036 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2657 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.9415 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.007976 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.064 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.032, 0.0592, 0.1635", \
          "0.0569, 0.0855, 0.1903", \
          "0.1065, 0.1709, 0.2995") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0225, 0.0597, 0.2079", \
          "0.0319, 0.061, 0.2079", \
          "0.0804, 0.116, 0.2221") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0296, 0.0527, 0.1413", \
          "0.0545, 0.0798, 0.1689", \
          "0.1067, 0.1655, 0.2813") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0178, 0.0473, 0.1655", \
          "0.0274, 0.0492, 0.1655", \
          "0.0731, 0.1028, 0.1826") ;
        }
      }
    }
  }
  cell (ogris_cmos_inv_x4) {
    area : 14.5152 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 1.207 ;
    leakage_power () {
      when : "!A" ;
      value : 0.5313 ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.883 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0157 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.128 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0319, 0.0591, 0.1633", \
          "0.0567, 0.0854, 0.1902", \
          "0.1062, 0.1707, 0.2994") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0225, 0.0595, 0.2078", \
          "0.0318, 0.0609, 0.2078", \
          "0.0803, 0.1159, 0.222") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0295, 0.0526, 0.1412", \
          "0.0544, 0.0797, 0.1688", \
          "0.1065, 0.1654, 0.2812") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0178, 0.0473, 0.1654", \
          "0.0273, 0.0492, 0.1655", \
          "0.073, 0.1028, 0.1826") ;
        }
      }
    }
  }
  cell (ogris_cmos_inv_x8) {
    area : 24.1920 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 2.414 ;
    leakage_power () {
      when : "!A" ;
      value : 1.063 ;
    }
    leakage_power () {
      when : "A" ;
      value : 3.766 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03113 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.256 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0318, 0.059, 0.1633", \
          "0.0567, 0.0853, 0.1901", \
          "0.106, 0.1706, 0.2993") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0225, 0.0595, 0.2078", \
          "0.0319, 0.0609, 0.2077", \
          "0.0803, 0.1159, 0.222") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0295, 0.0526, 0.1411", \
          "0.0543, 0.0797, 0.1688", \
          "0.1063, 0.1653, 0.2811") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0177, 0.0472, 0.1654", \
          "0.0274, 0.0491, 0.1654", \
          "0.0729, 0.1028, 0.1825") ;
        }
      }
    }
  }
  cell (ogris_fill_1) {
    area : 2.4192 ;
    is_physical_only : true ;
    dont_touch : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }
  cell (ogris_fill_2) {
    area : 4.8384 ;
    is_physical_only : true ;
    dont_touch : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }
  cell (ogris_fill_4) {
    area : 9.6768 ;
    is_physical_only : true ;
    dont_touch : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }
  cell (ogris_nstvb_inv_x1) {
    area : 31.4496 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pg_pin (VDD1) {
      voltage_name : VDD1 ;
      pg_type : primary_power ;
    }
    cell_leakage_power : 0.4019 ;
    leakage_power () {
      when : "!A" ;
      value : 0.4381 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3657 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.00597 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.2026, 0.2623, 0.5092", \
          "0.2353, 0.2958, 0.5432", \
          "0.4029, 0.4638, 0.7118") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.1678, 0.4214, 1.455", \
          "0.1691, 0.4221, 1.456", \
          "0.1705, 0.4229, 1.456") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0713, 0.1598, 0.5234", \
          "0.1008, 0.1901, 0.5541", \
          "0.2104, 0.3006, 0.6582") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0604, 0.2104, 0.8097", \
          "0.0606, 0.2112, 0.81", \
          "0.0879, 0.2051, 0.8038") ;
        }
      }
    }
  }
  cell (ogris_nstvb_inv_x2) {
    area : 33.8688 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pg_pin (VDD1) {
      voltage_name : VDD1 ;
      pg_type : primary_power ;
    }
    cell_leakage_power : 0.4752 ;
    leakage_power () {
      when : "!A" ;
      value : 0.5104 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.44 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008267 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.064 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.2169, 0.2752, 0.5202", \
          "0.2482, 0.3077, 0.5535", \
          "0.4153, 0.4753, 0.7218") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.1483, 0.3971, 1.429", \
          "0.151, 0.3987, 1.43", \
          "0.1534, 0.4002, 1.43") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0654, 0.1496, 0.5115", \
          "0.0946, 0.1796, 0.5421", \
          "0.2013, 0.29, 0.6465") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0564, 0.2035, 0.8071", \
          "0.0563, 0.2043, 0.8075", \
          "0.0916, 0.1995, 0.7986") ;
        }
      }
    }
  }
  cell (ogris_nstvb_inv_x4) {
    area : 58.0608 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pg_pin (VDD1) {
      voltage_name : VDD1 ;
      pg_type : primary_power ;
    }
    cell_leakage_power : 0.95 ;
    leakage_power () {
      when : "!A" ;
      value : 1.02 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.8795 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01576 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.128 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.2057, 0.2639, 0.509", \
          "0.2381, 0.2976, 0.5434", \
          "0.4063, 0.4664, 0.7129") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.1444, 0.3934, 1.426", \
          "0.1468, 0.395, 1.426", \
          "0.1493, 0.3964, 1.427") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0637, 0.1496, 0.5129", \
          "0.0929, 0.1792, 0.543", \
          "0.1985, 0.2888, 0.647") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0558, 0.2042, 0.8066", \
          "0.0555, 0.2046, 0.8068", \
          "0.0921, 0.2003, 0.7988") ;
        }
      }
    }
  }
  cell (ogris_nstvb_inv_x8) {
    area : 101.6064 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pg_pin (VDD1) {
      voltage_name : VDD1 ;
      pg_type : primary_power ;
    }
    cell_leakage_power : 1.9 ;
    leakage_power () {
      when : "!A" ;
      value : 2.041 ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.759 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03047 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.256 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.203, 0.2612, 0.5063", \
          "0.2355, 0.2951, 0.541", \
          "0.4039, 0.464, 0.7106") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.1426, 0.3916, 1.424", \
          "0.1452, 0.3931, 1.425", \
          "0.1476, 0.3946, 1.425") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0627, 0.1483, 0.5118", \
          "0.0918, 0.1777, 0.5417", \
          "0.197, 0.2874, 0.6458") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0549, 0.2034, 0.8059", \
          "0.0547, 0.2036, 0.806", \
          "0.0926, 0.1996, 0.7982") ;
        }
      }
    }
  }
  cell (ogris_st_inv_x1) {
    area : 24.1920 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.8053 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3496 ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.261 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01618 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0829, 0.1132, 0.2252", \
          "0.1061, 0.1372, 0.2521", \
          "0.2072, 0.2493, 0.3676") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0448, 0.0818, 0.2305", \
          "0.0451, 0.0821, 0.2309", \
          "0.0724, 0.1003, 0.2313") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0686, 0.0913, 0.1756", \
          "0.0936, 0.1177, 0.2047", \
          "0.1987, 0.2352, 0.3298") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0319, 0.0585, 0.1654", \
          "0.0319, 0.0586, 0.1656", \
          "0.0569, 0.0785, 0.1673") ;
        }
      }
    }
  }
  cell (ogris_st_inv_x2) {
    area : 41.1264 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 1.61 ;
    leakage_power () {
      when : "!A" ;
      value : 0.6991 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.522 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03203 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.064 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0819, 0.1124, 0.2243", \
          "0.1052, 0.1363, 0.2513", \
          "0.2059, 0.2484, 0.3669") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0432, 0.0803, 0.2289", \
          "0.0436, 0.0806, 0.2293", \
          "0.0705, 0.0988, 0.2297") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0667, 0.0897, 0.174", \
          "0.0917, 0.1159, 0.2031", \
          "0.1952, 0.2328, 0.3281") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0306, 0.0572, 0.1642", \
          "0.0306, 0.0573, 0.1644", \
          "0.0561, 0.0782, 0.1662") ;
        }
      }
    }
  }
  cell (ogris_st_inv_x4) {
    area : 70.1568 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 3.221 ;
    leakage_power () {
      when : "!A" ;
      value : 1.398 ;
    }
    leakage_power () {
      when : "A" ;
      value : 5.043 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.06373 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.128 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0812, 0.1116, 0.2236", \
          "0.1045, 0.1356, 0.2506", \
          "0.2049, 0.2477, 0.3663") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0424, 0.0794, 0.228", \
          "0.0427, 0.0797, 0.2285", \
          "0.0696, 0.098, 0.2288") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0657, 0.0888, 0.1732", \
          "0.0908, 0.1151, 0.2023", \
          "0.1937, 0.2317, 0.3273") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0299, 0.0565, 0.1635", \
          "0.0299, 0.0566, 0.1637", \
          "0.0556, 0.0779, 0.1656") ;
        }
      }
    }
  }
  cell (ogris_st_inv_x8) {
    area : 133.0560 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 6.441 ;
    leakage_power () {
      when : "!A" ;
      value : 2.796 ;
    }
    leakage_power () {
      when : "A" ;
      value : 10.09 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.1271 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.256 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0808, 0.1113, 0.2232", \
          "0.1042, 0.1353, 0.2502", \
          "0.2044, 0.2473, 0.3659") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.042, 0.079, 0.2276", \
          "0.0423, 0.0793, 0.2281", \
          "0.0691, 0.0977, 0.2285") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0652, 0.0884, 0.1728", \
          "0.0904, 0.1146, 0.2019", \
          "0.1929, 0.2311, 0.3269") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0296, 0.0562, 0.1632", \
          "0.0296, 0.0563, 0.1634", \
          "0.0553, 0.0777, 0.1653") ;
        }
      }
    }
  }
  cell (ogris_tap) {
    area : 4.8384 ;
    is_physical_only : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }
  cell (ogris_tiehi) {
    area : 9.6768 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.0039 ;
    leakage_power () {
      when : "1" ;
      value : 0.0039 ;
    }
    pin (HI) {
      direction : output ;
      function : "1" ;
      max_capacitance : 0.032 ;
    }
  }
  cell (ogris_tielo) {
    area : 9.6768 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.0039 ;
    leakage_power () {
      when : "1" ;
      value : 0.0039 ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      max_capacitance : 0.032 ;
    }
  }
}
