library (ogris_fast_1p32V_m40C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_voltage : 1.32 ;
  nom_temperature : -40 ;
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
  operating_conditions (fast_1p32V_m40C) {
    process : 1 ;
    voltage : 1.32 ;
    temperature : -40 ;
  }
  default_operating_conditions : fast_1p32V_m40C ;
  voltage_map (VDD, 1.32) ;
  voltage_map (VSS, 0) ;
  voltage_map (VDD1, 1.858) ;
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
    cell_leakage_power : 0.1673 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2299 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1046 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004614 ;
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
          values ("0.036, 0.0477, 0.0903", \
          "0.0564, 0.0683, 0.111", \
          "0.0957, 0.1099, 0.153") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0126, 0.0274, 0.0885", \
          "0.0143, 0.0282, 0.0886", \
          "0.0224, 0.0337, 0.0902") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0382, 0.0487, 0.0848", \
          "0.058, 0.069, 0.1054", \
          "0.0927, 0.1061, 0.144") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0116, 0.0233, 0.0713", \
          "0.0135, 0.0244, 0.0714", \
          "0.0212, 0.0307, 0.0742") ;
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
    cell_leakage_power : 0.2822 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3843 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1802 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004626 ;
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
          values ("0.0426, 0.0552, 0.0983", \
          "0.066, 0.0786, 0.1217", \
          "0.1157, 0.1316, 0.1755") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0139, 0.0282, 0.0886", \
          "0.0154, 0.0287, 0.0887", \
          "0.0257, 0.037, 0.0911") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0466, 0.0586, 0.0958", \
          "0.0692, 0.0813, 0.1186", \
          "0.1155, 0.1307, 0.1702") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0138, 0.0254, 0.0726", \
          "0.0151, 0.026, 0.0726", \
          "0.0253, 0.035, 0.0767") ;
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
    cell_leakage_power : 0.5645 ;
    leakage_power () {
      when : "!A" ;
      value : 0.7686 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3603 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008878 ;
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
          values ("0.0413, 0.0538, 0.0968", \
          "0.0644, 0.0769, 0.1199", \
          "0.1127, 0.1284, 0.1721") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0137, 0.028, 0.0885", \
          "0.0153, 0.0286, 0.0886", \
          "0.0255, 0.0367, 0.0909") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.045, 0.0569, 0.0939", \
          "0.0675, 0.0794, 0.1165", \
          "0.1123, 0.1273, 0.1664") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0135, 0.0251, 0.0724", \
          "0.015, 0.0258, 0.0725", \
          "0.0252, 0.0346, 0.0765") ;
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
    cell_leakage_power : 1.077 ;
    leakage_power () {
      when : "!A" ;
      value : 1.462 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.6916 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01317 ;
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
          values ("0.0463, 0.0594, 0.1028", \
          "0.0706, 0.0835, 0.1269", \
          "0.1253, 0.1419, 0.1862") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0153, 0.0293, 0.0894", \
          "0.0164, 0.0297, 0.0894", \
          "0.0278, 0.0391, 0.0923") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0512, 0.0639, 0.1018", \
          "0.0746, 0.0872, 0.1252", \
          "0.1266, 0.1424, 0.1826") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0157, 0.0272, 0.074", \
          "0.0165, 0.0276, 0.0741", \
          "0.0278, 0.0375, 0.0787") ;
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
    cell_leakage_power : 0.1673 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2299 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1046 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004614 ;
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
          values ("0.036, 0.0477, 0.0903", \
          "0.0564, 0.0683, 0.111", \
          "0.0957, 0.1099, 0.153") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0126, 0.0274, 0.0885", \
          "0.0143, 0.0282, 0.0886", \
          "0.0224, 0.0337, 0.0902") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0382, 0.0487, 0.0848", \
          "0.058, 0.069, 0.1054", \
          "0.0927, 0.1061, 0.144") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0116, 0.0233, 0.0713", \
          "0.0135, 0.0244, 0.0714", \
          "0.0212, 0.0307, 0.0742") ;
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
    cell_leakage_power : 0.2822 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3843 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1802 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004626 ;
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
          values ("0.0426, 0.0552, 0.0983", \
          "0.066, 0.0786, 0.1217", \
          "0.1157, 0.1316, 0.1755") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0139, 0.0282, 0.0886", \
          "0.0154, 0.0287, 0.0887", \
          "0.0257, 0.037, 0.0911") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0466, 0.0586, 0.0958", \
          "0.0692, 0.0813, 0.1186", \
          "0.1155, 0.1307, 0.1702") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0138, 0.0254, 0.0726", \
          "0.0151, 0.026, 0.0726", \
          "0.0253, 0.035, 0.0767") ;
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
    cell_leakage_power : 0.5645 ;
    leakage_power () {
      when : "!A" ;
      value : 0.7686 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3603 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008878 ;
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
          values ("0.0413, 0.0538, 0.0968", \
          "0.0644, 0.0769, 0.1199", \
          "0.1127, 0.1284, 0.1721") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0137, 0.028, 0.0885", \
          "0.0153, 0.0286, 0.0886", \
          "0.0255, 0.0367, 0.0909") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.045, 0.0569, 0.0939", \
          "0.0675, 0.0794, 0.1165", \
          "0.1123, 0.1273, 0.1664") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0135, 0.0251, 0.0724", \
          "0.015, 0.0258, 0.0725", \
          "0.0252, 0.0346, 0.0765") ;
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
    cell_leakage_power : 1.129 ;
    leakage_power () {
      when : "!A" ;
      value : 1.537 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.7207 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01742 ;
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
          values ("0.041, 0.0535, 0.0965", \
          "0.0641, 0.0766, 0.1196", \
          "0.1122, 0.1279, 0.1715") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0136, 0.0279, 0.0885", \
          "0.0152, 0.0285, 0.0885", \
          "0.0255, 0.0366, 0.0908") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0448, 0.0566, 0.0936", \
          "0.0671, 0.079, 0.1162", \
          "0.1117, 0.1267, 0.1657") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0135, 0.025, 0.0723", \
          "0.015, 0.0257, 0.0724", \
          "0.0251, 0.0345, 0.0764") ;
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
    cell_leakage_power : 0.0523 ;
    leakage_power () {
      when : "!A" ;
      value : 0.07555 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.02906 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004557 ;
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
          values ("0.0182, 0.0292, 0.0717", \
          "0.0318, 0.0507, 0.0957", \
          "0.0517, 0.0894, 0.1767") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0115, 0.0258, 0.0874", \
          "0.0251, 0.0376, 0.0883", \
          "0.0561, 0.0824, 0.1413") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0175, 0.0267, 0.0623", \
          "0.032, 0.0489, 0.0878", \
          "0.0572, 0.0923, 0.1714") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0093, 0.0204, 0.0693", \
          "0.0217, 0.032, 0.0707", \
          "0.0524, 0.0745, 0.1225") ;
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
    cell_leakage_power : 0.1046 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1511 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.05811 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008771 ;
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
          values ("0.0174, 0.0283, 0.0708", \
          "0.0299, 0.0495, 0.0949", \
          "0.0481, 0.0871, 0.1755") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0107, 0.0248, 0.0862", \
          "0.0239, 0.037, 0.0873", \
          "0.0537, 0.0809, 0.1405") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0167, 0.026, 0.0616", \
          "0.0303, 0.0479, 0.0871", \
          "0.0538, 0.0901, 0.1703") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0088, 0.0196, 0.0684", \
          "0.0208, 0.0314, 0.0699", \
          "0.0504, 0.0733, 0.1219") ;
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
    cell_leakage_power : 0.2092 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3022 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1162 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01729 ;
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
          values ("0.0173, 0.0283, 0.0708", \
          "0.0298, 0.0494, 0.0948", \
          "0.048, 0.087, 0.1754") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0107, 0.0247, 0.0862", \
          "0.0238, 0.037, 0.0873", \
          "0.0536, 0.0807, 0.1405") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0167, 0.026, 0.0615", \
          "0.0302, 0.0478, 0.087", \
          "0.0537, 0.09, 0.1703") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0087, 0.0196, 0.0684", \
          "0.0208, 0.0315, 0.0699", \
          "0.0503, 0.0731, 0.1219") ;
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
    cell_leakage_power : 0.4184 ;
    leakage_power () {
      when : "!A" ;
      value : 0.6044 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2324 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03431 ;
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
          values ("0.0173, 0.0283, 0.0707", \
          "0.0298, 0.0494, 0.0948", \
          "0.0479, 0.0869, 0.1754") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0108, 0.0247, 0.0862", \
          "0.0238, 0.0369, 0.0873", \
          "0.0535, 0.0808, 0.1405") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0166, 0.0259, 0.0615", \
          "0.0302, 0.0478, 0.087", \
          "0.0536, 0.09, 0.1702") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0087, 0.0195, 0.0683", \
          "0.0207, 0.0314, 0.0699", \
          "0.0502, 0.0732, 0.1219") ;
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
    cell_leakage_power : 0.1774 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2371 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1178 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.006444 ;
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
          values ("0.0815, 0.1165, 0.2587", \
          "0.1184, 0.1536, 0.296", \
          "0.2614, 0.2962, 0.4386") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.104, 0.2656, 0.9215", \
          "0.1047, 0.266, 0.9218", \
          "0.1066, 0.2667, 0.922") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0351, 0.076, 0.2308", \
          "0.0605, 0.1015, 0.2562", \
          "0.1155, 0.1884, 0.3672") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0289, 0.0909, 0.3253", \
          "0.0323, 0.09, 0.3254", \
          "0.0718, 0.1315, 0.3386") ;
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
    cell_leakage_power : 0.1841 ;
    leakage_power () {
      when : "!A" ;
      value : 0.2444 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1238 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.008991 ;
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
          values ("0.0872, 0.1219, 0.2632", \
          "0.1241, 0.159, 0.3006", \
          "0.269, 0.3035, 0.4451") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0911, 0.2503, 0.9054", \
          "0.0927, 0.251, 0.9058", \
          "0.0949, 0.2521, 0.9062") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0324, 0.0722, 0.2268", \
          "0.0568, 0.0971, 0.2518", \
          "0.1088, 0.1798, 0.3614") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0274, 0.0894, 0.3249", \
          "0.0321, 0.0885, 0.3249", \
          "0.077, 0.1307, 0.3414") ;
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
    cell_leakage_power : 0.3682 ;
    leakage_power () {
      when : "!A" ;
      value : 0.4887 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2476 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01722 ;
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
          values ("0.0839, 0.1186, 0.2599", \
          "0.1211, 0.156, 0.2976", \
          "0.2654, 0.2999, 0.4415") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0891, 0.2484, 0.9036", \
          "0.0905, 0.249, 0.904", \
          "0.0928, 0.2501, 0.9043") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0317, 0.0717, 0.2265", \
          "0.0559, 0.0965, 0.2514", \
          "0.1069, 0.1791, 0.3615") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0269, 0.0891, 0.3244", \
          "0.0321, 0.0883, 0.3244", \
          "0.0776, 0.1316, 0.3409") ;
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
    cell_leakage_power : 0.7364 ;
    leakage_power () {
      when : "!A" ;
      value : 0.9775 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.4953 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.03343 ;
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
          values ("0.0831, 0.1178, 0.2591", \
          "0.1203, 0.1552, 0.2969", \
          "0.2643, 0.2989, 0.4405") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.088, 0.2472, 0.9026", \
          "0.0895, 0.248, 0.9029", \
          "0.0919, 0.2491, 0.9033") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0313, 0.0711, 0.2259", \
          "0.0553, 0.0958, 0.2508", \
          "0.1058, 0.1782, 0.3611") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0266, 0.0887, 0.3242", \
          "0.032, 0.0879, 0.3242", \
          "0.0781, 0.1317, 0.3408") ;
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
    cell_leakage_power : 0.1766 ;
    leakage_power () {
      when : "!A" ;
      value : 0.3054 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.04779 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.01806 ;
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
          values ("0.0376, 0.0504, 0.0964", \
          "0.0618, 0.0749, 0.1216", \
          "0.1177, 0.1483, 0.2254") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0188, 0.0341, 0.0952", \
          "0.0236, 0.0358, 0.0953", \
          "0.0502, 0.071, 0.1236") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0332, 0.0434, 0.0793", \
          "0.0587, 0.0702, 0.1074", \
          "0.1268, 0.1531, 0.219") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.002, 0.008, 0.032") ;
          values ("0.0139, 0.0252, 0.0706", \
          "0.0186, 0.0271, 0.0707", \
          "0.0387, 0.0552, 0.0971") ;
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
    cell_leakage_power : 0.3532 ;
    leakage_power () {
      when : "!A" ;
      value : 0.6109 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.09558 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0358 ;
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
          values ("0.0372, 0.05, 0.0961", \
          "0.0613, 0.0746, 0.1212", \
          "0.1164, 0.1475, 0.225") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0182, 0.0333, 0.0945", \
          "0.0231, 0.0351, 0.0945", \
          "0.049, 0.0701, 0.123") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0324, 0.0426, 0.0787", \
          "0.0577, 0.0695, 0.1067", \
          "0.1247, 0.1514, 0.218") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.004, 0.016, 0.064") ;
          values ("0.0133, 0.0246, 0.0701", \
          "0.0184, 0.0267, 0.0701", \
          "0.0379, 0.0547, 0.0968") ;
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
    cell_leakage_power : 0.7064 ;
    leakage_power () {
      when : "!A" ;
      value : 1.222 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.1912 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.07125 ;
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
          values ("0.0369, 0.0498, 0.0958", \
          "0.0609, 0.0743, 0.121", \
          "0.1156, 0.1469, 0.2247") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.0179, 0.0331, 0.0942", \
          "0.0229, 0.0349, 0.0942", \
          "0.0483, 0.0696, 0.1227") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.032, 0.0423, 0.0783", \
          "0.0572, 0.0691, 0.1064", \
          "0.1238, 0.1508, 0.2176") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.008, 0.032, 0.128") ;
          values ("0.013, 0.0243, 0.0698", \
          "0.0182, 0.0265, 0.0699", \
          "0.0374, 0.0544, 0.0967") ;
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
    cell_leakage_power : 1.413 ;
    leakage_power () {
      when : "!A" ;
      value : 2.443 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3823 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.1421 ;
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
          values ("0.0367, 0.0496, 0.0956", \
          "0.0608, 0.0742, 0.1208", \
          "0.1152, 0.1467, 0.2246") ;
        }
        rise_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0177, 0.0328, 0.094", \
          "0.0227, 0.0347, 0.0941", \
          "0.0481, 0.0694, 0.1225") ;
        }
        cell_fall (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0318, 0.0421, 0.0781", \
          "0.057, 0.069, 0.1062", \
          "0.1234, 0.1505, 0.2174") ;
        }
        fall_transition (ogris_slew_load) {
          index_1 ("0.02, 0.08, 0.32") ;
          index_2 ("0.016, 0.064, 0.256") ;
          values ("0.0129, 0.0242, 0.0698", \
          "0.0181, 0.0264, 0.0698", \
          "0.0371, 0.0542, 0.0965") ;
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
    cell_leakage_power : 0.0743 ;
    leakage_power () {
      when : "1" ;
      value : 0.0743 ;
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
    cell_leakage_power : 0.0743 ;
    leakage_power () {
      when : "1" ;
      value : 0.0743 ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      max_capacitance : 0.032 ;
    }
  }
}
