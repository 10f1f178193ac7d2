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
  lu_table_template (input_5x6_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_5x6_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0576, 0.0966, 0.1233, 0.15" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0648, 0.108, 0.3" \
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
    cell_leakage_power : 1603.14;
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
      value : 1513.53;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 1600.55;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 1264.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 1068.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 1554.34;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 1641.36;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 1253.28;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 1340.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 2169.21;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 1692.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 1788.69;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 1442.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 2229.79;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 1731.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 1928.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 1430.85;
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
      capacitance : 0.0161956;
      rise_capacitance : 0.0162018;
      fall_capacitance : 0.0161894;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.0047459" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0180157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0448438, 0.738114, 1.55739", \
            "0.0123438, 0.677489, 1.45532", \
            "-0.0154687, 0.621552, 1.36936" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.497969, 0.944554, 1.88742", \
            "0.399844, 0.90823, 1.85703", \
            "0.297031, 0.873495, 1.8156" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.16125, 1.04957, 1.99309", \
            "0.185, 1.06769, 2.01055", \
            "0.213438, 1.08604, 2.02811" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.165156, 0.933206, 1.78215", \
            "0.193594, 0.920709, 1.73146", \
            "0.217344, 0.9142, 1.68235" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0124256;
      rise_capacitance : 0.0124267;
      fall_capacitance : 0.0124244;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00453664" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0175168" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.177002, 0.244251, 0.320814" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "3.10143, 3.03014, 2.9417" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.008882;
      rise_capacitance : 0.00888364;
      fall_capacitance : 0.00888036;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000308792" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0146408" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.011875, 0.131261, 0.0985781", \
            "-0.044375, 0.103448, 0.0660781", \
            "-0.076875, 0.0803234, 0.0429531" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "2.66242, 3.07896, 3.73885", \
            "2.56758, 3.00699, 3.65038", \
            "2.4763, 2.89922, 3.56412" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0909375, 0.0169578, 0.185364", \
            "0.119375, 0.0360203, 0.185677", \
            "0.143125, 0.0550828, 0.195364" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-1.89663, -2.32738, -2.98689", \
            "-1.87977, -2.30783, -2.96323", \
            "-1.86302, -2.28841, -2.93971" \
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
        cell_rise (input_5x6_1) {
          values ( \
            "0.167866, 0.277899, 0.364859, 0.481027, 0.674898, 1.51754", \
            "0.183803, 0.293829, 0.381154, 0.497979, 0.692186, 1.53557", \
            "0.199939, 0.310038, 0.397676, 0.515219, 0.710197, 1.55427", \
            "0.211173, 0.321242, 0.409243, 0.527454, 0.723156, 1.56772", \
            "0.222636, 0.332601, 0.421153, 0.540151, 0.736593, 1.58184" \
          );
        }
        rise_transition (input_5x6_1) {
          values ( \
            "0.0441354, 0.156186, 0.275381, 0.442335, 0.718378, 1.9151", \
            "0.0441594, 0.156536, 0.276538, 0.443126, 0.71854, 1.9138", \
            "0.0442715, 0.156929, 0.277881, 0.445711, 0.721254, 1.91607", \
            "0.0441177, 0.157223, 0.278995, 0.447413, 0.723796, 1.91699", \
            "0.0444631, 0.15784, 0.280677, 0.449455, 0.726307, 1.9174" \
          );
        }
        cell_fall (input_5x6_1) {
          values ( \
            "0.201983, 0.296265, 0.360877, 0.438173, 0.56092, 1.10175", \
            "0.219883, 0.314477, 0.379067, 0.45616, 0.578917, 1.11966", \
            "0.237556, 0.332317, 0.396764, 0.473732, 0.596458, 1.13733", \
            "0.249798, 0.344557, 0.408947, 0.485822, 0.608565, 1.14946", \
            "0.261867, 0.356856, 0.421137, 0.497891, 0.620608, 1.16157" \
          );
        }
        fall_transition (input_5x6_1) {
          values ( \
            "0.0459543, 0.119214, 0.183997, 0.274199, 0.42989, 1.15241", \
            "0.0462414, 0.119502, 0.183804, 0.273725, 0.429666, 1.14984", \
            "0.0463473, 0.11948, 0.183682, 0.272981, 0.429631, 1.14877", \
            "0.0461502, 0.119397, 0.183749, 0.272733, 0.429772, 1.14916", \
            "0.0464464, 0.119364, 0.18363, 0.272869, 0.429776, 1.14982" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_5x6_1) {
          values ( \
            "0.0155936, 0.0157402, 0.0157074, 0.0158208, 0.0159319, 0.0159267", \
            "0.0155033, 0.0156413, 0.0156642, 0.0157925, 0.0158627, 0.015235", \
            "0.0155548, 0.0156886, 0.0156905, 0.0158261, 0.0159073, 0.0153231", \
            "0.0156522, 0.015773, 0.0157707, 0.0159136, 0.0159971, 0.0154446", \
            "0.0157886, 0.0158966, 0.0158918, 0.0160386, 0.0161311, 0.0156059" \
          );
        }
        fall_power (energy_input_5x6_1) {
          values ( \
            "0.0225362, 0.0226655, 0.0231103, 0.0228936, 0.0229566, 0.023105", \
            "0.0225336, 0.0226586, 0.0227464, 0.0228266, 0.0229045, 0.0230544", \
            "0.0227188, 0.0228447, 0.0229269, 0.0230053, 0.0230843, 0.0232366", \
            "0.0229058, 0.0230331, 0.0231146, 0.0231924, 0.0232736, 0.0234253", \
            "0.0231286, 0.0232528, 0.0233323, 0.0234099, 0.0234908, 0.023643" \
          );
        }
      }
    }
  }
  cell (CPFF_X2) {
    area : 96.1632;
    retention_cell : "cpff";
    dont_use : true;
    cell_leakage_power : 1931.42;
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
      value : 1989.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 1780.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 1740.62;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 1248.38;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 2030.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 1821.55;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 1729.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 1520.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 2645.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 1872.53;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 2265.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 1623.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 2706.18;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 1912.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 2405.11;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 1611.04;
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
      capacitance : 0.0165543;
      rise_capacitance : 0.0165607;
      fall_capacitance : 0.016548;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00491191" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0184509" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0401563, 0.73615, 1.55679", \
            "0.0123438, 0.675525, 1.46449", \
            "-0.0154687, 0.624275, 1.38711" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.516719, 0.941634, 1.88448", \
            "0.432656, 0.905438, 1.84237", \
            "0.334531, 0.870825, 1.81282" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.169063, 1.05806, 2.00163", \
            "0.1975, 1.07628, 2.01914", \
            "0.22125, 1.09474, 2.03676" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.180781, 0.948929, 1.79813", \
            "0.209219, 0.942067, 1.75818", \
            "0.232969, 0.941179, 1.71923" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0125697;
      rise_capacitance : 0.0125743;
      fall_capacitance : 0.012565;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00460462" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0177267" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.206152, 0.276855, 0.347559" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "3.18013, 3.10688, 3.03546" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00915155;
      rise_capacitance : 0.00915245;
      fall_capacitance : 0.00915066;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000341165" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0149941" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.0142187, 0.131641, 0.0962344", \
            "-0.0467187, 0.103828, 0.0684219", \
            "-0.0792187, 0.0760156, 0.0406094" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "2.73937, 3.15639, 3.81677", \
            "2.65877, 3.08248, 3.72635", \
            "2.58068, 2.99116, 3.63819" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.114375, 0.0240547, 0.192461", \
            "0.138125, 0.0431172, 0.197461", \
            "0.166563, 0.0621797, 0.207148" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-1.98266, -2.40251, -3.05114", \
            "-1.95287, -2.36748, -3.02707", \
            "-1.93567, -2.34768, -3.00315" \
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
        cell_rise (input_5x6_1) {
          values ( \
            "0.178563, 0.250033, 0.301124, 0.367775, 0.478749, 0.939786", \
            "0.194437, 0.26601, 0.317317, 0.384597, 0.496448, 0.958775", \
            "0.210477, 0.28205, 0.333636, 0.401492, 0.514324, 0.97886", \
            "0.221537, 0.293209, 0.345042, 0.413392, 0.527245, 0.99336", \
            "0.23285, 0.304538, 0.356721, 0.425918, 0.540897, 1.00931" \
          );
        }
        rise_transition (input_5x6_1) {
          values ( \
            "0.0429669, 0.103686, 0.168902, 0.264417, 0.421659, 1.04813", \
            "0.042985, 0.103982, 0.170052, 0.266843, 0.423855, 1.04922", \
            "0.0430621, 0.10428, 0.171392, 0.269261, 0.42707, 1.05133", \
            "0.043128, 0.104883, 0.172584, 0.271241, 0.429788, 1.054", \
            "0.0430766, 0.105277, 0.174362, 0.274028, 0.433949, 1.05759" \
          );
        }
        cell_fall (input_5x6_1) {
          values ( \
            "0.213355, 0.282493, 0.325295, 0.372679, 0.440769, 0.71556", \
            "0.231408, 0.300698, 0.343465, 0.390721, 0.4587, 0.733315", \
            "0.249157, 0.318462, 0.361235, 0.408404, 0.476231, 0.751033", \
            "0.261266, 0.330726, 0.373498, 0.420546, 0.488354, 0.763029", \
            "0.273483, 0.343037, 0.385764, 0.432713, 0.50041, 0.775248" \
          );
        }
        fall_transition (input_5x6_1) {
          values ( \
            "0.0518872, 0.0964815, 0.129621, 0.172245, 0.245126, 0.596052", \
            "0.0521086, 0.0962691, 0.129377, 0.171761, 0.244846, 0.592011", \
            "0.0520104, 0.0962185, 0.129365, 0.1718, 0.24433, 0.591842", \
            "0.0519542, 0.096229, 0.129303, 0.171423, 0.244525, 0.59188", \
            "0.052327, 0.0963361, 0.12909, 0.171495, 0.244212, 0.592209" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_5x6_1) {
          values ( \
            "0.0178814, 0.0180178, 0.0182105, 0.0180835, 0.0183329, 0.0185449", \
            "0.01779, 0.017932, 0.0178549, 0.0180187, 0.0183234, 0.0185395", \
            "0.0178357, 0.0179693, 0.0178705, 0.0180295, 0.0183418, 0.0185941", \
            "0.0179249, 0.0180457, 0.0179336, 0.0180888, 0.0184118, 0.0186886", \
            "0.0180511, 0.0181695, 0.0180366, 0.0181939, 0.0185266, 0.0188158" \
          );
        }
        fall_power (energy_input_5x6_1) {
          values ( \
            "0.0257983, 0.0257635, 0.0262503, 0.0260855, 0.0261978, 0.0264311", \
            "0.0257934, 0.0257549, 0.0258662, 0.0259862, 0.0261131, 0.0263302", \
            "0.0259725, 0.0259397, 0.0260467, 0.0261625, 0.0262819, 0.0265023", \
            "0.0261638, 0.0261288, 0.0262334, 0.0263468, 0.0264685, 0.02669", \
            "0.0263858, 0.0263494, 0.0264518, 0.0265647, 0.0266837, 0.0269047" \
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
            "0.940771, 0.99406, 1.05001" \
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
