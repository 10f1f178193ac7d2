/* cestor_ss.lib    Written by cestor.characterise from the extracted netlists */
/* corner ss: process ss, 1.08 V, 125 C; thresholds and grids of sg13g2_dfrbpq_1, sg13g2_nor2_1 in sg13g2_stdcell_slow_1p08V_125C.lib */
library (cestor_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_operating_conditions : ss;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VGND, 0);
  voltage_map (VBN, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (input_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0963, 0.174, 0.2517, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0519, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_7x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0963, 0.174, 0.2517, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0519, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (input_5x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.0105, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_5x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.0105, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (related_3x3_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.0186, 0.0843, 0.15" \
    );
    index_2 ( \
      "0.0186, 1.263, 2.5074" \
    );
  }
  lu_table_template (related_3_2) {
    variable_1 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0843, 0.15" \
    );
  }
  lu_table_template (input_6x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.13665, 0.15" \
    );
    index_2 ( \
      "0.001, 0.0105, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_6x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.13665, 0.15" \
    );
    index_2 ( \
      "0.001, 0.0105, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (input_5x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_5x5_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (input_7x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 1.10745, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_7x5_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 1.10745, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (input_5x5_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_5x5_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  cell (AON_NOR) {
    area : 14.5152;
    always_on : true;
    cell_leakage_power : 149.167;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A&!B";
      value : 258.299;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 16.339;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 311.487;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 10.5425;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00215627;
      rise_capacitance : 0.00215298;
      fall_capacitance : 0.00215955;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00120015" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00121231" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00197167;
      rise_capacitance : 0.00197135;
      fall_capacitance : 0.00197199;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.000642211" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.000642314" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A+B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (input_7x7_1) {
          values ( \
            "0.386578, 2.31352, 4.22425, 5.5165, 6.81087, 11.1456, 30.405", \
            "0.393544, 2.32636, 4.23906, 5.53584, 6.83088, 11.1671, 30.4327", \
            "0.404548, 2.33303, 4.24774, 5.54473, 6.84149, 11.1791, 30.445", \
            "0.41326, 2.33856, 4.25318, 5.55074, 6.8468, 11.1868, 30.4515", \
            "0.420913, 2.34305, 4.25702, 5.55451, 6.85247, 11.1923, 30.4586", \
            "0.437858, 2.35701, 4.26805, 5.5658, 6.86235, 11.203, 30.4745", \
            "0.547093, 2.46015, 4.33803, 5.62126, 6.90863, 11.2291, 30.4784" \
          );
        }
        rise_transition (input_7x7_1) {
          values ( \
            "0.378106, 2.81944, 5.27682, 6.9216, 8.58188, 14.1383, 38.8284", \
            "0.376226, 2.8201, 5.26316, 6.9227, 8.57661, 14.1295, 38.8309", \
            "0.375908, 2.81947, 5.26074, 6.91745, 8.58073, 14.1356, 38.8345", \
            "0.375985, 2.81879, 5.2595, 6.9228, 8.57842, 14.1384, 38.827", \
            "0.383909, 2.81859, 5.26326, 6.92199, 8.58254, 14.1388, 38.807", \
            "0.407238, 2.8226, 5.26358, 6.92145, 8.58397, 14.1405, 38.8354", \
            "0.535027, 2.87681, 5.28094, 6.93358, 8.58148, 14.1453, 38.8364" \
          );
        }
        cell_fall (input_7x7_1) {
          values ( \
            "0.0233047, 0.0957045, 0.166501, 0.214281, 0.261813, 0.420834, 1.12593", \
            "0.0536007, 0.131124, 0.201746, 0.24935, 0.296508, 0.455653, 1.16041", \
            "0.072494, 0.167277, 0.2372, 0.284847, 0.332512, 0.491429, 1.1952", \
            "0.0863045, 0.203643, 0.27326, 0.320719, 0.368304, 0.526677, 1.23078", \
            "0.0969415, 0.236778, 0.310013, 0.357073, 0.403987, 0.562303, 1.26579", \
            "0.125997, 0.340868, 0.447488, 0.503126, 0.550896, 0.706873, 1.40356", \
            "0.155682, 0.6605, 0.919826, 1.05235, 1.16668, 1.46342, 2.28466" \
          );
        }
        fall_transition (input_7x7_1) {
          values ( \
            "0.0161053, 0.112818, 0.206761, 0.270063, 0.334168, 0.546725, 1.49563", \
            "0.0317778, 0.112103, 0.207257, 0.270248, 0.33411, 0.547475, 1.49393", \
            "0.0484994, 0.118651, 0.206636, 0.271251, 0.333642, 0.547798, 1.49416", \
            "0.0638635, 0.131546, 0.211611, 0.27154, 0.334798, 0.548027, 1.49462", \
            "0.078146, 0.150391, 0.220953, 0.277653, 0.336648, 0.547921, 1.49497", \
            "0.128749, 0.228823, 0.283924, 0.326113, 0.376089, 0.559652, 1.49607", \
            "0.366687, 0.601704, 0.715515, 0.775563, 0.829487, 0.9771, 1.63402" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_input_7x7_1) {
          values ( \
            "0.00391008, 0.00402623, 0.00403892, 0.00402308, 0.00402649, 0.00399782, 0.00386869", \
            "0.00379899, 0.00395105, 0.00398209, 0.00398889, 0.00398921, 0.00397118, 0.00383154", \
            "0.00377619, 0.00390535, 0.00394694, 0.0039579, 0.00396049, 0.00395351, 0.00382688", \
            "0.00376743, 0.00387479, 0.00392017, 0.00393419, 0.00394044, 0.00393891, 0.00382183", \
            "0.00376378, 0.00385718, 0.00390037, 0.00391488, 0.00392187, 0.00392393, 0.00381638", \
            "0.00379184, 0.00383298, 0.00386336, 0.00387461, 0.00388196, 0.00388931, 0.00380251", \
            "0.00512162, 0.00444109, 0.0042719, 0.00420735, 0.00416165, 0.00406959, 0.00388046" \
          );
        }
        fall_power (energy_input_7x7_1) {
          values ( \
            "-7.64372e-05, -6.36644e-05, 4.29284e-05, -6.48441e-05, -3.47782e-05, -2.17552e-05, 1.81965e-05", \
            "-0.000205528, -0.000168199, -0.000164778, -0.000157795, -0.000150879, -0.000127585, -8.59778e-05", \
            "-0.000225165, -0.000186974, -0.000185606, -0.000176544, -0.000169966, -0.000148203, -0.000108364", \
            "-0.000219551, -0.000188791, -0.000189009, -0.000183396, -0.00017354, -0.000156675, -0.000113667", \
            "-0.000191448, -0.000183337, -0.000186455, -0.000179905, -0.000175277, -0.000157995, -0.000116522", \
            "1.64591e-05, -0.000112339, -0.000140457, -0.000141463, -0.000142191, -0.000138297, -0.000117137", \
            "0.00203488, 0.00104192, 0.000719817, 0.000596448, 0.000514912, 0.00034511, 0.000128469" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_rise (input_7x7_1) {
          values ( \
            "0.404804, 2.33977, 4.25184, 5.54303, 6.83747, 11.1715, 30.4343", \
            "0.420069, 2.36157, 4.27639, 5.57331, 6.86956, 11.2078, 30.4719", \
            "0.454769, 2.39175, 4.30799, 5.60672, 6.90307, 11.243, 30.5094", \
            "0.49223, 2.42612, 4.34293, 5.6417, 6.93928, 11.2794, 30.5487", \
            "0.531483, 2.4627, 4.37877, 5.67749, 6.97535, 11.3171, 30.5877", \
            "0.693452, 2.61798, 4.53172, 5.83068, 7.12826, 11.4707, 30.745", \
            "1.55563, 3.59145, 5.49879, 6.7946, 8.08873, 12.427, 31.7059" \
          );
        }
        rise_transition (input_7x7_1) {
          values ( \
            "0.377321, 2.81893, 5.28579, 6.91891, 8.57649, 14.131, 38.8289", \
            "0.37552, 2.82011, 5.26165, 6.91889, 8.57801, 14.1373, 38.8182", \
            "0.376087, 2.82041, 5.26259, 6.92309, 8.57876, 14.1371, 38.8109", \
            "0.37721, 2.82075, 5.26335, 6.92323, 8.58218, 14.1363, 38.8227", \
            "0.377443, 2.8211, 5.26364, 6.92195, 8.57778, 14.1383, 38.8218", \
            "0.383234, 2.82095, 5.26424, 6.92149, 8.58372, 14.1328, 38.8155", \
            "0.725609, 2.83114, 5.27371, 6.92892, 8.59236, 14.1424, 38.8436" \
          );
        }
        cell_fall (input_7x7_1) {
          values ( \
            "0.0241014, 0.0945018, 0.164562, 0.21109, 0.258714, 0.416894, 1.12105", \
            "0.0537516, 0.130014, 0.199875, 0.247055, 0.294223, 0.452705, 1.15651", \
            "0.0709746, 0.166085, 0.235891, 0.283175, 0.330355, 0.4886, 1.1922", \
            "0.0824545, 0.201989, 0.271805, 0.318989, 0.366283, 0.524214, 1.22798", \
            "0.0913825, 0.23452, 0.307898, 0.355196, 0.402387, 0.559711, 1.26367", \
            "0.105844, 0.334875, 0.443762, 0.49977, 0.548103, 0.705036, 1.4059", \
            "-0.00866245, 0.609229, 0.886701, 1.02696, 1.14774, 1.45245, 2.27867" \
          );
        }
        fall_transition (input_7x7_1) {
          values ( \
            "0.0146449, 0.109665, 0.204584, 0.267035, 0.332169, 0.544031, 1.49272", \
            "0.0284324, 0.109193, 0.204047, 0.267835, 0.331293, 0.543572, 1.49078", \
            "0.0440353, 0.115637, 0.204388, 0.26803, 0.331861, 0.544125, 1.49127", \
            "0.0583064, 0.129971, 0.210806, 0.270472, 0.332346, 0.544367, 1.49007", \
            "0.071946, 0.148062, 0.218033, 0.276383, 0.335191, 0.545549, 1.4907", \
            "0.123439, 0.229147, 0.283795, 0.325266, 0.375834, 0.561635, 1.49317", \
            "0.384469, 0.625406, 0.736852, 0.786068, 0.842181, 0.986862, 1.62581" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_input_7x7_1) {
          values ( \
            "0.00317207, 0.00333532, 0.00335272, 0.00333839, 0.00334305, 0.00331478, 0.0031877", \
            "0.00302227, 0.00322641, 0.00327399, 0.00328296, 0.00328606, 0.00327265, 0.00313829", \
            "0.00298486, 0.00316259, 0.00322084, 0.00323686, 0.00324458, 0.00324426, 0.00312402", \
            "0.002965, 0.00312281, 0.0031828, 0.0032014, 0.00321326, 0.0032195, 0.00311341", \
            "0.00295652, 0.00309678, 0.00315506, 0.00317552, 0.00318554, 0.0031992, 0.00310377", \
            "0.00294033, 0.00304261, 0.00308966, 0.00310784, 0.00312104, 0.0031419, 0.00307333", \
            "0.0030696, 0.00298581, 0.00299752, 0.00300447, 0.00300694, 0.00301095, 0.00296105" \
          );
        }
        fall_power (energy_input_7x7_1) {
          values ( \
            "-0.000304308, -0.000284874, -0.000282763, -0.000284628, -0.000281905, -0.000282927, -0.000284343", \
            "-0.00035506, -0.00029172, -0.00028645, -0.000285903, -0.000285383, -0.000283355, -0.000282515", \
            "-0.00038872, -0.00029818, -0.000290834, -0.000289076, -0.000288319, -0.000285549, -0.000283605", \
            "-0.000416531, -0.000305498, -0.000293429, -0.000292121, -0.000288342, -0.000287527, -0.000283354", \
            "-0.000435753, -0.000311242, -0.000297661, -0.000292803, -0.000291753, -0.000286884, -0.000283415", \
            "-0.000475664, -0.000326985, -0.000306822, -0.000300886, -0.000298372, -0.000291097, -0.000285872", \
            "-0.000351475, -0.000330336, -0.000304721, -0.00029762, -0.000290838, -0.000284448, -0.000277939" \
          );
        }
      }
    }
  }
  cell (CPFF_X1) {
    area : 94.3488;
    retention_cell : "cpff";
    dont_use : true;
    cell_leakage_power : 2070.62;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : backup_ground;
    }
    pg_pin (VBN) {
      voltage_name : VBN;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&!Q";
      value : 1984.08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 2071.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 1734.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 1538.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 2018.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 2105.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 1717.71;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 1804.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 2639.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 2162.89;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 2259.23;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 1913.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 2694.22;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 2196.34;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 2393.16;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 1895.29;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SC_FF)|(IQ&SC_FF)";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      capacitance : 0.0162011;
      rise_capacitance : 0.0162067;
      fall_capacitance : 0.0161954;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00474389" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0180144" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0440625, 0.740056, 1.56072", \
            "0.0115625, 0.679431, 1.45842", \
            "-0.01625, 0.628181, 1.3905" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.501094, 0.947699, 1.89058", \
            "0.412344, 0.911237, 1.86013", \
            "0.314219, 0.882066, 1.81863" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.149531, 1.0493, 2.00537", \
            "0.177969, 1.07397, 2.0229", \
            "0.211094, 1.0924, 2.04054" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.141719, 0.931069, 1.78016", \
            "0.170156, 0.92443, 1.72953", \
            "0.198594, 0.92943, 1.71291" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0139625;
      rise_capacitance : 0.0139662;
      fall_capacitance : 0.0139588;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00556068" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.020321" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.141602, 0.200089, 0.256651" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "3.07228, 3.00172, 2.95169" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00888125;
      rise_capacitance : 0.00888342;
      fall_capacitance : 0.00887907;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00030811" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0146414" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.011875, 0.125814, 0.0795141", \
            "-0.044375, 0.0980016, 0.0470141", \
            "-0.076875, 0.0701891, 0.0192016" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "2.67805, 3.08612, 3.74474", \
            "2.58262, 2.99467, 3.65612", \
            "2.52305, 2.94352, 3.59257" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0909375, 0.0251281, 0.193534", \
            "0.119375, 0.0441906, 0.203222", \
            "0.143125, 0.0679406, 0.217597" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-2.01665, -2.4365, -3.09602", \
            "-1.98644, -2.41628, -3.07167", \
            "-1.96902, -2.39617, -3.04747" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      function : "IQ";
      power_down_function : "!VDD + VGND";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (input_5x7_1) {
          values ( \
            "0.167487, 0.231201, 0.286331, 0.399902, 0.544859, 0.764259, 1.63208", \
            "0.183405, 0.247533, 0.303666, 0.419407, 0.566354, 0.786952, 1.65565", \
            "0.199596, 0.264166, 0.321071, 0.439151, 0.587516, 0.809667, 1.67977", \
            "0.210829, 0.275815, 0.333611, 0.45371, 0.603932, 0.827489, 1.6988", \
            "0.222232, 0.287831, 0.34695, 0.470109, 0.622732, 0.848185, 1.72128" \
          );
        }
        rise_transition (input_5x7_1) {
          values ( \
            "0.0436756, 0.110591, 0.191048, 0.346638, 0.528777, 0.798464, 1.94583", \
            "0.0438659, 0.112041, 0.194809, 0.351039, 0.53291, 0.801198, 1.94671", \
            "0.0439635, 0.113413, 0.198339, 0.355985, 0.538741, 0.80565, 1.94834", \
            "0.0440529, 0.11491, 0.201358, 0.361085, 0.544263, 0.809675, 1.94971", \
            "0.0442134, 0.117101, 0.206083, 0.369284, 0.551621, 0.81544, 1.95188" \
          );
        }
        cell_fall (input_5x7_1) {
          values ( \
            "0.203212, 0.261403, 0.299758, 0.361586, 0.437317, 0.560115, 1.10143", \
            "0.22145, 0.279652, 0.317861, 0.379534, 0.455238, 0.577884, 1.1191", \
            "0.239177, 0.297423, 0.335476, 0.397076, 0.472757, 0.595602, 1.13685", \
            "0.251462, 0.309693, 0.347629, 0.409092, 0.484778, 0.60761, 1.14898", \
            "0.263691, 0.321929, 0.359761, 0.421214, 0.496919, 0.619717, 1.16123" \
          );
        }
        fall_transition (input_5x7_1) {
          values ( \
            "0.0477498, 0.0865711, 0.117541, 0.180399, 0.270014, 0.429772, 1.15311", \
            "0.0479422, 0.0864852, 0.117128, 0.180222, 0.27032, 0.428467, 1.15094", \
            "0.0480633, 0.0862289, 0.11711, 0.180066, 0.271206, 0.429048, 1.15116", \
            "0.0480564, 0.0861532, 0.116961, 0.179979, 0.270678, 0.429231, 1.15132", \
            "0.0482115, 0.0860491, 0.116787, 0.179868, 0.270702, 0.429341, 1.14988" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_5x7_1) {
          values ( \
            "0.0166223, 0.0167057, 0.0167237, 0.0169147, 0.0170811, 0.0172023, 0.0173893", \
            "0.0164643, 0.0165426, 0.016564, 0.0167951, 0.0169307, 0.0170281, 0.0166248", \
            "0.0164872, 0.0165593, 0.0165695, 0.0167951, 0.0169458, 0.0170494, 0.0166877", \
            "0.0165814, 0.016645, 0.0166584, 0.016878, 0.017032, 0.0171378, 0.0168114", \
            "0.0167273, 0.0167815, 0.0167922, 0.0170168, 0.017176, 0.0172898, 0.0169904" \
          );
        }
        fall_power (energy_input_5x7_1) {
          values ( \
            "0.0235738, 0.023655, 0.0237178, 0.0241442, 0.0239357, 0.0239944, 0.0241334", \
            "0.0234923, 0.0235719, 0.0236323, 0.0237134, 0.0237881, 0.0238639, 0.0240055", \
            "0.0236295, 0.0237095, 0.0237687, 0.0238441, 0.0239188, 0.0239954, 0.0241384", \
            "0.0238025, 0.0238814, 0.0239386, 0.0240157, 0.0240885, 0.0241662, 0.0243101", \
            "0.0240161, 0.0240963, 0.0241523, 0.0242263, 0.0243027, 0.0243777, 0.024525" \
          );
        }
      }
    }
  }
  cell (CPFF_X2) {
    area : 96.1632;
    retention_cell : "cpff";
    dont_use : true;
    cell_leakage_power : 2398.91;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : backup_ground;
    }
    pg_pin (VBN) {
      voltage_name : VBN;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&!Q";
      value : 2460.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 2251.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 2211.17;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 1718.93;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 2495.14;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 2285.98;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 2194.09;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 1984.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 3116.15;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 2343.08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 2735.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 2093.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 3170.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 2376.52;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 2869.55;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 2075.47;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SC_FF)|(IQ&SC_FF)";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      capacitance : 0.0165592;
      rise_capacitance : 0.0165656;
      fall_capacitance : 0.0165528;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00490985" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0184483" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0401563, 0.742356, 1.58073", \
            "0.0123438, 0.691106, 1.50669", \
            "-0.0154687, 0.644544, 1.44577" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.535469, 0.950231, 1.89313", \
            "0.442031, 0.913658, 1.8508", \
            "0.348594, 0.878686, 1.8211" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.165156, 1.06502, 2.01953", \
            "0.193594, 1.08333, 2.03715", \
            "0.226719, 1.10188, 2.05489" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.16125, 0.961494, 1.8271", \
            "0.189688, 0.966494, 1.80926", \
            "0.213438, 0.977534, 1.80295" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0141093;
      rise_capacitance : 0.0141139;
      fall_capacitance : 0.0141048;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00562858" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0205324" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.164922, 0.221484, 0.282734" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "3.17949, 3.12613, 3.0933" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00915042;
      rise_capacitance : 0.00915233;
      fall_capacitance : 0.0091485;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000340686" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.014994" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.015, 0.125412, 0.0717016", \
            "-0.0475, 0.0976, 0.0438891", \
            "-0.08, 0.0697875, 0.0160766" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "2.78625, 3.18343, 3.84205", \
            "2.72159, 3.12874, 3.77501", \
            "2.65855, 3.05552, 3.73282" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.114375, 0.0349484, 0.208802", \
            "0.142813, 0.0586984, 0.227864", \
            "0.17125, 0.0824484, 0.242239" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-2.09456, -2.51442, -3.17394", \
            "-2.07647, -2.4937, -3.1491", \
            "-2.05849, -2.47312, -3.12442" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      function : "IQ";
      power_down_function : "!VDD + VGND";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (input_6x7_1) {
          values ( \
            "0.178359, 0.223611, 0.262445, 0.342767, 0.457356, 0.62312, 1.16631", \
            "0.19435, 0.240377, 0.280296, 0.363864, 0.48245, 0.652248, 1.1979", \
            "0.210407, 0.257068, 0.298075, 0.384488, 0.506931, 0.679885, 1.22983", \
            "0.221589, 0.268882, 0.310949, 0.400205, 0.526084, 0.702286, 1.25589", \
            "0.227251, 0.27501, 0.3178, 0.4089, 0.53756, 0.715471, 1.27158", \
            "0.232978, 0.281329, 0.324958, 0.418529, 0.550178, 0.731152, 1.28965" \
          );
        }
        rise_transition (input_6x7_1) {
          values ( \
            "0.0439666, 0.0918257, 0.151071, 0.282449, 0.424099, 0.60151, 1.17892", \
            "0.0441111, 0.094236, 0.156926, 0.294194, 0.437162, 0.613342, 1.17552", \
            "0.0445593, 0.0964341, 0.162139, 0.304267, 0.448902, 0.624176, 1.18143", \
            "0.0449744, 0.0987612, 0.167284, 0.314074, 0.460355, 0.636418, 1.18693", \
            "0.0452432, 0.100372, 0.170861, 0.320375, 0.468216, 0.643794, 1.19249", \
            "0.0453417, 0.102113, 0.175328, 0.329041, 0.478079, 0.653201, 1.19691" \
          );
        }
        cell_fall (input_6x7_1) {
          values ( \
            "0.215689, 0.258649, 0.286284, 0.327506, 0.3727, 0.439775, 0.714929", \
            "0.233986, 0.276981, 0.304391, 0.345473, 0.390659, 0.457729, 0.73295", \
            "0.251899, 0.29473, 0.322105, 0.363064, 0.408228, 0.475339, 0.750549", \
            "0.264251, 0.307006, 0.33436, 0.37517, 0.420336, 0.487448, 0.762837", \
            "0.270475, 0.313169, 0.340462, 0.381238, 0.426384, 0.493495, 0.768887", \
            "0.27663, 0.319301, 0.346552, 0.387296, 0.432422, 0.499608, 0.774722" \
          );
        }
        fall_transition (input_6x7_1) {
          values ( \
            "0.0538864, 0.0780666, 0.0947806, 0.12585, 0.168216, 0.241933, 0.597237", \
            "0.054035, 0.0778808, 0.0943789, 0.125273, 0.167469, 0.24197, 0.591727", \
            "0.0539574, 0.0775422, 0.0943789, 0.125362, 0.167947, 0.242177, 0.592101", \
            "0.0539313, 0.077346, 0.0941509, 0.125003, 0.16815, 0.242161, 0.593152", \
            "0.0541408, 0.0771155, 0.0940317, 0.124932, 0.167932, 0.242171, 0.593156", \
            "0.0539967, 0.0771344, 0.0939121, 0.124985, 0.167466, 0.242208, 0.592334" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_6x7_1) {
          values ( \
            "0.0184814, 0.0184909, 0.0184717, 0.0194501, 0.0196616, 0.0199339, 0.02065", \
            "0.0183487, 0.0183444, 0.0183158, 0.0189716, 0.0194447, 0.0197591, 0.0202243", \
            "0.0184114, 0.018396, 0.0183514, 0.0189908, 0.0194538, 0.0197774, 0.020262", \
            "0.0185458, 0.0185048, 0.0184466, 0.019074, 0.0195406, 0.0198624, 0.0203672", \
            "0.0186391, 0.0185872, 0.0185112, 0.0191433, 0.0196056, 0.0199261, 0.0204367", \
            "0.0187578, 0.0186856, 0.0185969, 0.0192236, 0.0196833, 0.0200013, 0.0205263" \
          );
        }
        fall_power (energy_input_6x7_1) {
          values ( \
            "0.0268624, 0.0267654, 0.0268206, 0.0272888, 0.0271306, 0.0272391, 0.0274653", \
            "0.0267803, 0.0266805, 0.0267345, 0.0268432, 0.0269563, 0.0270743, 0.0272834", \
            "0.0269164, 0.0268173, 0.0268699, 0.026975, 0.0270821, 0.0271993, 0.0274107", \
            "0.0270905, 0.0269908, 0.027043, 0.0271451, 0.0272501, 0.0273663, 0.0275779", \
            "0.0271977, 0.0270956, 0.0271474, 0.0272482, 0.027353, 0.0274688, 0.0276816", \
            "0.0273105, 0.0272084, 0.0272591, 0.0273586, 0.0274592, 0.0275769, 0.0277898" \
          );
        }
      }
    }
  }
  cell (CPLT_X1) {
    area : 105.235;
    retention_cell : "cplt";
    dont_use : true;
    cell_leakage_power : 1607.18;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : backup_ground;
    }
    pg_pin (VBN) {
      voltage_name : VBN;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!D&!GATE&!SC_FF&!Q";
      value : 1811.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&!SC_FF&Q";
      value : 1615.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&SC_FF&!Q";
      value : 1516.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&SC_FF&Q";
      value : 1320.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&!SC_FF&!Q";
      value : 1311.47;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&SC_FF&!Q";
      value : 1107.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&SC_FF&Q";
      value : 1194.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&!SC_FF&!Q";
      value : 2336.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&!SC_FF&Q";
      value : 1990.52;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&SC_FF&!Q";
      value : 2041.06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&SC_FF&Q";
      value : 1695.22;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&!SC_FF&Q";
      value : 1490.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&SC_FF&!Q";
      value : 1783.19;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&SC_FF&Q";
      value : 1285.31;
      related_pg_pin : VDD;
    }
    latch (IQ, IQN) {
      enable : "GATE&!SC_FF";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      capacitance : 0.0178801;
      rise_capacitance : 0.017886;
      fall_capacitance : 0.0178742;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00227439" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0170811" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.200313, 0.617756, 0.862515", \
            "0.22875, 0.646194, 0.894469", \
            "0.261875, 0.669944, 0.92183" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.176875, 0.648788, 0.965228", \
            "0.21, 0.691288, 1.01246", \
            "0.238437, 0.724413, 1.04277" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.155156, -0.558672, -0.787887", \
            "-0.182969, -0.591172, -0.827206", \
            "-0.215469, -0.623672, -0.858396" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-0.123906, -0.576444, -0.868298", \
            "-0.151719, -0.613631, -0.91214", \
            "-0.179531, -0.655506, -0.952747" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0140554;
      rise_capacitance : 0.014087;
      fall_capacitance : 0.0140239;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.0127709" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0115242" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.752617, 0.795248, 0.84001" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00814511;
      rise_capacitance : 0.0081466;
      fall_capacitance : 0.00814362;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00360191" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00360143" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      function : "IQ";
      power_down_function : "!VDD + VGND";
      max_capacitance : 0.3;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (input_5x5_1) {
          values ( \
            "0.77692, 0.983817, 1.09702, 1.28436, 2.11396", \
            "0.78811, 0.994944, 1.10827, 1.29505, 2.12488", \
            "0.799923, 1.00673, 1.12008, 1.30709, 2.13673", \
            "0.808224, 1.01512, 1.12836, 1.31556, 2.14506", \
            "0.816128, 1.0229, 1.13614, 1.32325, 2.15251" \
          );
        }
        rise_transition (input_5x5_1) {
          values ( \
            "0.0535005, 0.271626, 0.426565, 0.689051, 1.87853", \
            "0.0535225, 0.272393, 0.424835, 0.689095, 1.87558", \
            "0.0535141, 0.271691, 0.424827, 0.689313, 1.87526", \
            "0.0535001, 0.271546, 0.424983, 0.689779, 1.87494", \
            "0.0534993, 0.272393, 0.425809, 0.688819, 1.87371" \
          );
        }
        cell_fall (input_5x5_1) {
          values ( \
            "0.827549, 0.980396, 1.05601, 1.17884, 1.72125", \
            "0.839244, 0.992024, 1.0677, 1.1905, 1.73217", \
            "0.851337, 1.00418, 1.07984, 1.20273, 1.7444", \
            "0.859762, 1.01258, 1.08826, 1.21104, 1.75281", \
            "0.867773, 1.02075, 1.09614, 1.21913, 1.76089" \
          );
        }
        fall_transition (input_5x5_1) {
          values ( \
            "0.0457467, 0.179188, 0.270108, 0.430813, 1.15682", \
            "0.0455797, 0.179463, 0.27044, 0.42888, 1.15247", \
            "0.0457343, 0.179239, 0.270426, 0.430374, 1.15147", \
            "0.0456398, 0.179429, 0.270478, 0.430197, 1.15054", \
            "0.0458034, 0.179159, 0.269419, 0.430728, 1.15061" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_input_5x5_1) {
          values ( \
            "0.0287141, 0.0286062, 0.0285456, 0.0287323, 0.0287878", \
            "0.0284977, 0.0283769, 0.0285434, 0.0286408, 0.0280977", \
            "0.0283502, 0.0282131, 0.0283746, 0.0284817, 0.0279793", \
            "0.0282847, 0.0281882, 0.0283114, 0.0284136, 0.0279421", \
            "0.028249, 0.0281257, 0.0282386, 0.0283709, 0.027924" \
          );
        }
        fall_power (energy_input_5x5_1) {
          values ( \
            "0.0339298, 0.0342387, 0.0341794, 0.0342312, 0.0343171", \
            "0.0337301, 0.0338944, 0.033938, 0.0339847, 0.0340787", \
            "0.0335867, 0.0337533, 0.0338073, 0.0338466, 0.0339436", \
            "0.0335252, 0.0336998, 0.033742, 0.0337854, 0.0338797", \
            "0.0334992, 0.0336579, 0.0337015, 0.0337568, 0.0338454" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "GATE&!SC_FF";
        sdf_cond : "GATE&!SC_FF";
        cell_rise (input_7x5_1) {
          values ( \
            "0.228215, 0.427458, 0.540383, 0.727716, 1.55629", \
            "0.296216, 0.495772, 0.608657, 0.795942, 1.62485", \
            "0.36562, 0.564928, 0.677872, 0.865144, 1.6942", \
            "0.484453, 0.687469, 0.800391, 0.987385, 1.81739", \
            "0.621179, 0.836729, 0.950757, 1.13804, 1.96798", \
            "0.733046, 0.959508, 1.07421, 1.26276, 2.09315", \
            "0.916808, 1.16475, 1.28092, 1.46922, 2.30099" \
          );
        }
        rise_transition (input_7x5_1) {
          values ( \
            "0.0431905, 0.269219, 0.423177, 0.689082, 1.87669", \
            "0.0435495, 0.269758, 0.424186, 0.687502, 1.87526", \
            "0.0434665, 0.269511, 0.423277, 0.688907, 1.87384", \
            "0.0482299, 0.268931, 0.424641, 0.691096, 1.8776", \
            "0.055171, 0.274956, 0.428325, 0.693397, 1.87948", \
            "0.0627107, 0.281304, 0.430468, 0.692386, 1.88055", \
            "0.0748873, 0.291273, 0.43943, 0.700414, 1.88596" \
          );
        }
        cell_fall (input_7x5_1) {
          values ( \
            "0.25902, 0.412462, 0.488041, 0.610739, 1.15293", \
            "0.315725, 0.469107, 0.544852, 0.667825, 1.20924", \
            "0.386748, 0.540134, 0.61584, 0.73883, 1.28056", \
            "0.531171, 0.687744, 0.763636, 0.886575, 1.42877", \
            "0.70586, 0.884648, 0.962652, 1.08604, 1.62815", \
            "0.84953, 1.04622, 1.12713, 1.25253, 1.7942", \
            "1.08886, 1.31556, 1.40144, 1.52869, 2.07333" \
          );
        }
        fall_transition (input_7x5_1) {
          values ( \
            "0.0456329, 0.179431, 0.270436, 0.429026, 1.15506", \
            "0.0455786, 0.17913, 0.269988, 0.42955, 1.15117", \
            "0.0457476, 0.179329, 0.270264, 0.430933, 1.15105", \
            "0.0526575, 0.180801, 0.271113, 0.429314, 1.15434", \
            "0.070082, 0.194461, 0.280077, 0.433622, 1.15607", \
            "0.0850796, 0.208633, 0.290832, 0.440812, 1.15602", \
            "0.110918, 0.235284, 0.311893, 0.452736, 1.16019" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        when : "GATE&!SC_FF";
        rise_power (energy_input_7x5_1) {
          values ( \
            "0.00448589, 0.00457857, 0.00473675, 0.00483078, 0.00478677", \
            "0.00263206, 0.00276152, 0.00291356, 0.00298583, 0.00238483", \
            "0.00242733, 0.00248664, 0.00263572, 0.00274306, 0.00229318", \
            "0.00277591, 0.00276933, 0.00273385, 0.00294517, 0.00274946", \
            "0.00364577, 0.00357888, 0.00330783, 0.00346276, 0.0037248", \
            "0.00457408, 0.00460121, 0.00442057, 0.00387569, 0.00461092", \
            "0.00658071, 0.00638017, 0.00627293, 0.00650882, 0.00592391" \
          );
        }
        fall_power (energy_input_7x5_1) {
          values ( \
            "0.0423509, 0.0426869, 0.0426388, 0.0426694, 0.0427198", \
            "0.0400715, 0.0402797, 0.0403324, 0.0403696, 0.0404248", \
            "0.0398125, 0.0399545, 0.0400194, 0.0400651, 0.0401421", \
            "0.0403552, 0.040347, 0.0403968, 0.0404591, 0.0405407", \
            "0.0416832, 0.0414494, 0.0414836, 0.0415266, 0.0416303", \
            "0.0431912, 0.0427314, 0.0427099, 0.0427291, 0.0428113", \
            "0.0464383, 0.0455069, 0.045409, 0.0453775, 0.0454008" \
          );
        }
      }
      timing () {
        related_pin : "SC_FF";
        timing_type : falling_edge;
        when : "GATE";
        sdf_cond : "GATE";
        cell_rise (input_5x5_2) {
          values ( \
            "0.838244, 1.04511, 1.15846, 1.34571, 2.17527", \
            "0.872036, 1.07892, 1.19198, 1.37884, 2.20769", \
            "0.93943, 1.14623, 1.25999, 1.44675, 2.27664", \
            "1.08905, 1.29633, 1.4094, 1.59657, 2.42521", \
            "1.98973, 2.19801, 2.31103, 2.49833, 3.32963" \
          );
        }
        rise_transition (input_5x5_2) {
          values ( \
            "0.053596, 0.271832, 0.427442, 0.688094, 1.87806", \
            "0.053595, 0.272701, 0.427415, 0.689688, 1.87643", \
            "0.0536431, 0.271747, 0.427723, 0.688422, 1.87712", \
            "0.0536854, 0.272343, 0.427693, 0.688587, 1.87591", \
            "0.0571875, 0.27336, 0.427971, 0.693234, 1.88654" \
          );
        }
        cell_fall (input_5x5_2) {
          values ( \
            "0.890671, 1.04342, 1.11917, 1.24197, 1.78464", \
            "0.924127, 1.07707, 1.15268, 1.27571, 1.81715", \
            "0.993047, 1.14602, 1.22142, 1.34424, 1.88645", \
            "1.1444, 1.29713, 1.37283, 1.49569, 2.03703", \
            "2.04679, 2.19941, 2.27504, 2.39776, 2.93946" \
          );
        }
        fall_transition (input_5x5_2) {
          values ( \
            "0.0457384, 0.179508, 0.270466, 0.429447, 1.15983", \
            "0.0456045, 0.179081, 0.270016, 0.430143, 1.15284", \
            "0.0454581, 0.179086, 0.270475, 0.430905, 1.15402", \
            "0.0456094, 0.179186, 0.269584, 0.430436, 1.15512", \
            "0.0458876, 0.179151, 0.270374, 0.430238, 1.16318" \
          );
        }
      }
      internal_power () {
        related_pin : "SC_FF";
        when : "GATE";
        rise_power (energy_input_5x5_2) {
          values ( \
            "0.0347422, 0.0346221, 0.0345445, 0.0347492, 0.0348086", \
            "0.0337567, 0.0336243, 0.0337175, 0.0338485, 0.0334583", \
            "0.033499, 0.0333787, 0.0333657, 0.0335413, 0.033315", \
            "0.033309, 0.0331699, 0.0329863, 0.0332067, 0.0332254", \
            "0.0354738, 0.0352521, 0.0350501, 0.0342571, 0.0350947" \
          );
        }
        fall_power (energy_input_5x5_2) {
          values ( \
            "0.0397614, 0.0400673, 0.040023, 0.0400656, 0.0401517", \
            "0.0387956, 0.0389607, 0.0390064, 0.0390607, 0.0391428", \
            "0.0385561, 0.0387262, 0.0387697, 0.0388194, 0.0389032", \
            "0.0384028, 0.0385724, 0.038618, 0.0386605, 0.0387523", \
            "0.0408222, 0.0410079, 0.0410402, 0.0410909, 0.041177" \
          );
        }
      }
    }
  }
}
