library (ogris_typ_1p20V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 25 ;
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
  operating_conditions (typ_1p20V_25C) {
    process : 1 ;
    voltage : 1.2 ;
    temperature : 25 ;
  }
  default_operating_conditions : typ_1p20V_25C ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  voltage_map (VDD1, 1.771) ;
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
    cell_leakage_power : 0.1075 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1202 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.09475 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004408 ;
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
          values ("0.0507, 0.0688, 0.1357", \
          "0.0757, 0.0936, 0.1608", \
          "0.1335, 0.1532, 0.2206") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.019, 0.0423, 0.138", \
          "0.0196, 0.0425, 0.138", \
          "0.0285, 0.0472, 0.1393") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0554, 0.0711, 0.1251", \
          "0.0798, 0.0955, 0.1498", \
          "0.1349, 0.1534, 0.2093") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0173, 0.0343, 0.1044", \
          "0.0179, 0.0345, 0.1045", \
          "0.0271, 0.0413, 0.1075") ;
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
    cell_leakage_power : 0.1676 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1997 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1354 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.00442 ;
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
          values ("0.0601, 0.0793, 0.1468", \
          "0.0864, 0.1053, 0.1729", \
          "0.1581, 0.1799, 0.2476") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0203, 0.0428, 0.1377", \
          "0.0206, 0.0429, 0.1377", \
          "0.032, 0.0497, 0.1391") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0682, 0.0862, 0.1419", \
          "0.0934, 0.1112, 0.167", \
          "0.1637, 0.1846, 0.2423") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0207, 0.0375, 0.1065", \
          "0.0208, 0.0377, 0.1065", \
          "0.0317, 0.0459, 0.1099") ;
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
    cell_leakage_power : 0.3351 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3994 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2708 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008466 ;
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
          values ("0.058, 0.077, 0.1444", \
          "0.0842, 0.1029, 0.1705", \
          "0.1539, 0.1754, 0.2429") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0199, 0.0425, 0.1375", \
          "0.0203, 0.0426, 0.1376", \
          "0.0317, 0.0494, 0.1391") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0657, 0.0833, 0.1387", \
          "0.0908, 0.1083, 0.1639", \
          "0.1591, 0.1796, 0.2369") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0202, 0.0371, 0.1062", \
          "0.0204, 0.0372, 0.1062", \
          "0.0315, 0.0455, 0.1096") ;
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
    cell_leakage_power : 0.6229 ;
    leakage_power () {
      when : "!A" ;
      value : 0.7582 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.4876 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01255 ;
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
          values ("0.0654, 0.0851, 0.1529", \
          "0.0919, 0.1114, 0.1793", \
          "0.1695, 0.1919, 0.2598") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0222, 0.0442, 0.1387", \
          "0.0223, 0.0443, 0.1386", \
          "0.0342, 0.0517, 0.1401") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0753, 0.0942, 0.1509", \
          "0.1005, 0.1194, 0.1761", \
          "0.1772, 0.1987, 0.2573") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0234, 0.0403, 0.1088", \
          "0.0235, 0.0404, 0.1088", \
          "0.0346, 0.0488, 0.1119") ;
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
    cell_leakage_power : 0.1075 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1202 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.09475 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004408 ;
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
          values ("0.0507, 0.0688, 0.1357", \
          "0.0757, 0.0936, 0.1608", \
          "0.1335, 0.1532, 0.2206") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.019, 0.0423, 0.138", \
          "0.0196, 0.0425, 0.138", \
          "0.0285, 0.0472, 0.1393") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0554, 0.0711, 0.1251", \
          "0.0798, 0.0955, 0.1498", \
          "0.1349, 0.1534, 0.2093") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0173, 0.0343, 0.1044", \
          "0.0179, 0.0345, 0.1045", \
          "0.0271, 0.0413, 0.1075") ;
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
    cell_leakage_power : 0.1676 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1997 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1354 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.00442 ;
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
          values ("0.0601, 0.0793, 0.1468", \
          "0.0864, 0.1053, 0.1729", \
          "0.1581, 0.1799, 0.2476") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0203, 0.0428, 0.1377", \
          "0.0206, 0.0429, 0.1377", \
          "0.032, 0.0497, 0.1391") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0682, 0.0862, 0.1419", \
          "0.0934, 0.1112, 0.167", \
          "0.1637, 0.1846, 0.2423") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0207, 0.0375, 0.1065", \
          "0.0208, 0.0377, 0.1065", \
          "0.0317, 0.0459, 0.1099") ;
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
    cell_leakage_power : 0.3351 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3994 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2708 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008466 ;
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
          values ("0.058, 0.077, 0.1444", \
          "0.0842, 0.1029, 0.1705", \
          "0.1539, 0.1754, 0.2429") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0199, 0.0425, 0.1375", \
          "0.0203, 0.0426, 0.1376", \
          "0.0317, 0.0494, 0.1391") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0657, 0.0833, 0.1387", \
          "0.0908, 0.1083, 0.1639", \
          "0.1591, 0.1796, 0.2369") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0202, 0.0371, 0.1062", \
          "0.0204, 0.0372, 0.1062", \
          "0.0315, 0.0455, 0.1096") ;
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
    cell_leakage_power : 0.6703 ;
    leakage_power () {
      when : "!A" ;
      value : 0.7989 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5416 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0166 ;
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
          values ("0.0576, 0.0766, 0.144", \
          "0.0838, 0.1025, 0.17", \
          "0.1531, 0.1746, 0.2421") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0199, 0.0425, 0.1376", \
          "0.0202, 0.0425, 0.1375", \
          "0.0317, 0.0493, 0.139") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0652, 0.0828, 0.1382", \
          "0.0903, 0.1078, 0.1633", \
          "0.1583, 0.1787, 0.236") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0201, 0.0369, 0.1061", \
          "0.0202, 0.0371, 0.1062", \
          "0.0314, 0.0453, 0.1095") ;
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
    cell_leakage_power : 0.04738 ;
    leakage_power () {
      when : "!A" ;
      value : 0.04066 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.05409 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004351 ;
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
          values ("0.0246, 0.042, 0.1087", \
          "0.045, 0.0674, 0.1343", \
          "0.079, 0.1291, 0.236") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0164, 0.0404, 0.1363", \
          "0.0298, 0.0461, 0.1363", \
          "0.0694, 0.1004, 0.1702") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0224, 0.0363, 0.0894", \
          "0.0431, 0.0627, 0.1164", \
          "0.081, 0.1262, 0.2205") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0121, 0.03, 0.1011", \
          "0.0246, 0.0363, 0.1011", \
          "0.0624, 0.0873, 0.1392") ;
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
    cell_leakage_power : 0.09475 ;
    leakage_power () {
      when : "!A" ;
      value : 0.08132 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1082 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008359 ;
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
          values ("0.0232, 0.0405, 0.1073", \
          "0.0425, 0.066, 0.1329", \
          "0.0738, 0.1259, 0.2343") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0146, 0.0386, 0.1345", \
          "0.0283, 0.0447, 0.1344", \
          "0.0662, 0.0986, 0.169") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0212, 0.0352, 0.0882", \
          "0.0409, 0.0614, 0.1152", \
          "0.0762, 0.1233, 0.219") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0108, 0.0286, 0.0998", \
          "0.0235, 0.0354, 0.0998", \
          "0.0597, 0.086, 0.1384") ;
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
    cell_leakage_power : 0.1895 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1626 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2164 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01646 ;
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
          values ("0.0231, 0.0405, 0.1072", \
          "0.0424, 0.0659, 0.1328", \
          "0.0735, 0.1258, 0.2343") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0146, 0.0385, 0.1345", \
          "0.0283, 0.0447, 0.1344", \
          "0.0661, 0.0986, 0.1689") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0212, 0.0351, 0.0882", \
          "0.0408, 0.0614, 0.1152", \
          "0.076, 0.1232, 0.219") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0108, 0.0285, 0.0998", \
          "0.0235, 0.0355, 0.0998", \
          "0.0597, 0.0859, 0.1384") ;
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
    cell_leakage_power : 0.379 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3253 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.4328 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03266 ;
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
          values ("0.023, 0.0404, 0.1072", \
          "0.0423, 0.0658, 0.1328", \
          "0.0734, 0.1257, 0.2342") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0145, 0.0385, 0.1344", \
          "0.0282, 0.0447, 0.1344", \
          "0.066, 0.0986, 0.1689") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0211, 0.0351, 0.0882", \
          "0.0407, 0.0613, 0.1151", \
          "0.0759, 0.1231, 0.2189") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0108, 0.0285, 0.0997", \
          "0.0235, 0.0354, 0.0997", \
          "0.0596, 0.0858, 0.1384") ;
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
    cell_leakage_power : 0.1132 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1314 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.09506 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.006178 ;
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
          values ("0.1149, 0.1577, 0.3324", \
          "0.1521, 0.1953, 0.3703", \
          "0.3133, 0.3563, 0.5316") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.1243, 0.3147, 1.091", \
          "0.1253, 0.3152, 1.091", \
          "0.1263, 0.3157, 1.092") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0473, 0.1055, 0.3309", \
          "0.0755, 0.1329, 0.3579", \
          "0.16, 0.2377, 0.4666") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0396, 0.1302, 0.4767", \
          "0.0397, 0.1291, 0.4765", \
          "0.0756, 0.1458, 0.4781") ;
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
    cell_leakage_power : 0.1255 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1436 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1074 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008592 ;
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
          values ("0.1232, 0.1657, 0.3391", \
          "0.1601, 0.203, 0.3769", \
          "0.3218, 0.3645, 0.5387") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.1094, 0.296, 1.071", \
          "0.1113, 0.2972, 1.071", \
          "0.1131, 0.2982, 1.072") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0434, 0.0996, 0.3245", \
          "0.0714, 0.1266, 0.3513", \
          "0.1522, 0.2289, 0.4591") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.037, 0.1273, 0.4758", \
          "0.0378, 0.1257, 0.4757", \
          "0.08, 0.1442, 0.4783") ;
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
    cell_leakage_power : 0.251 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2873 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2148 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01643 ;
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
          values ("0.1178, 0.1602, 0.3337", \
          "0.1553, 0.1981, 0.372", \
          "0.317, 0.3597, 0.5339") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.1065, 0.2935, 1.069", \
          "0.1085, 0.2946, 1.069", \
          "0.1102, 0.2956, 1.069") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0424, 0.0991, 0.3244", \
          "0.0703, 0.1258, 0.3509", \
          "0.1499, 0.228, 0.4592") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0366, 0.1272, 0.4751", \
          "0.0376, 0.1254, 0.4749", \
          "0.0806, 0.1451, 0.4779") ;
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
    cell_leakage_power : 0.5021 ;
    leakage_power () {
      when : "!A" ;
      value : 0.5746 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.4296 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03182 ;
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
          values ("0.1165, 0.1589, 0.3324", \
          "0.154, 0.1969, 0.3708", \
          "0.3157, 0.3584, 0.5326") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.1053, 0.2922, 1.067", \
          "0.1073, 0.2933, 1.068", \
          "0.1091, 0.2943, 1.068") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0418, 0.0983, 0.3236", \
          "0.0696, 0.1249, 0.3501", \
          "0.1486, 0.227, 0.4585") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0361, 0.1266, 0.4747", \
          "0.0373, 0.1248, 0.4746", \
          "0.0812, 0.145, 0.4777") ;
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
    cell_leakage_power : 0.1142 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1363 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.092 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01706 ;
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
          values ("0.0553, 0.0752, 0.1474", \
          "0.08, 0.0996, 0.1733", \
          "0.1595, 0.1962, 0.2866") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0291, 0.053, 0.1489", \
          "0.0294, 0.0531, 0.1491", \
          "0.0616, 0.0862, 0.1598") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.045, 0.0593, 0.1108", \
          "0.072, 0.0866, 0.1399", \
          "0.1579, 0.1888, 0.2633") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0195, 0.0357, 0.1005", \
          "0.0204, 0.0357, 0.1006", \
          "0.0462, 0.0645, 0.1137") ;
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
    cell_leakage_power : 0.2283 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2727 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.184 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0338 ;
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
          values ("0.0547, 0.0747, 0.1469", \
          "0.0795, 0.0991, 0.1728", \
          "0.1583, 0.1954, 0.2861") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0281, 0.052, 0.1478", \
          "0.0285, 0.0522, 0.1481", \
          "0.06, 0.0848, 0.1588") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0439, 0.0583, 0.1098", \
          "0.0708, 0.0855, 0.1388", \
          "0.155, 0.1866, 0.2621") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0186, 0.0348, 0.0998", \
          "0.0198, 0.0349, 0.0999", \
          "0.0457, 0.0641, 0.1133") ;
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
    cell_leakage_power : 0.4567 ;
    leakage_power () {
      when : "!A" ;
      value : 0.5454 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.368 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.06727 ;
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
          values ("0.0542, 0.0742, 0.1464", \
          "0.079, 0.0986, 0.1724", \
          "0.1575, 0.1948, 0.2858") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0276, 0.0514, 0.1473", \
          "0.028, 0.0517, 0.1475", \
          "0.0591, 0.0843, 0.1583") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0433, 0.0578, 0.1093", \
          "0.0703, 0.085, 0.1384", \
          "0.1538, 0.1858, 0.2617") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0183, 0.0345, 0.0994", \
          "0.0195, 0.0345, 0.0995", \
          "0.0452, 0.0637, 0.113") ;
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
    cell_leakage_power : 0.9134 ;
    leakage_power () {
      when : "!A" ;
      value : 1.091 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.736 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.1342 ;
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
          values ("0.0539, 0.074, 0.1461", \
          "0.0788, 0.0984, 0.1721", \
          "0.1571, 0.1945, 0.2856") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0274, 0.0512, 0.147", \
          "0.0277, 0.0514, 0.1472", \
          "0.0587, 0.0839, 0.158") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.043, 0.0575, 0.1091", \
          "0.07, 0.0847, 0.1381", \
          "0.1532, 0.1854, 0.2614") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.018, 0.0342, 0.0991", \
          "0.0194, 0.0342, 0.0992", \
          "0.0449, 0.0636, 0.1129") ;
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
    cell_leakage_power : 0.01775 ;
    leakage_power () {
      when : "1" ;
      value : 0.01775 ;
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
    cell_leakage_power : 0.01775 ;
    leakage_power () {
      when : "1" ;
      value : 0.01775 ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      max_capacitance : 0.032 ;
    }
  }
}
