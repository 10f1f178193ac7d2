/* cestor_tt.lib    Written by cestor.characterise from the extracted netlists */
/* corner tt: process tt, 1.2 V, 25 C; thresholds and grids of sg13g2_dfrbpq_1, sg13g2_nor2_1 in sg13g2_stdcell_typ_1p20V_25C.lib */
library (cestor_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VGND, 0);
  voltage_map (VBN, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
  lu_table_template (input_7x6_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0963, 0.174, 0.2517, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_7x6_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0963, 0.174, 0.2517, 0.3294, 0.6408, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.02, 0.039, 0.0648, 0.108, 0.3" \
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
      "0.0186, 0.174, 0.3294, 0.4851, 0.6408, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_7x5_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.4851, 0.6408, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  lu_table_template (input_6x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  power_lut_template (energy_input_6x5_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.174, 0.3294, 0.6408, 1.5741, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.039, 0.0648, 0.108, 0.3" \
    );
  }
  cell (AON_NOR) {
    area : 14.5152;
    always_on : true;
    cell_leakage_power : 26.9236;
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
      value : 56.6604;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 18.3652;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 32.6057;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0630242;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00225755;
      rise_capacitance : 0.00225631;
      fall_capacitance : 0.0022588;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00155474" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00156063" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00202036;
      rise_capacitance : 0.00202001;
      fall_capacitance : 0.0020207;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.000781798" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.000782126" \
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
            "0.230427, 1.39102, 2.53848, 3.31342, 4.09019, 6.69059, 18.2452", \
            "0.238709, 1.39723, 2.54611, 3.3243, 4.10226, 6.70422, 18.2605", \
            "0.245396, 1.40009, 2.54925, 3.32768, 4.10578, 6.70886, 18.2682", \
            "0.25062, 1.40216, 2.55046, 3.32918, 4.10752, 6.71165, 18.2698", \
            "0.25397, 1.40435, 2.55176, 3.33018, 4.10783, 6.71229, 18.2711", \
            "0.264547, 1.41303, 2.55567, 3.33182, 4.10852, 6.71089, 18.2703", \
            "0.429765, 1.56352, 2.66927, 3.42479, 4.18564, 6.7513, 18.2575" \
          );
        }
        rise_transition (input_7x7_1) {
          values ( \
            "0.221987, 1.69176, 3.18546, 4.15967, 5.157, 8.50034, 23.3524", \
            "0.223418, 1.69273, 3.16234, 4.16041, 5.15702, 8.49686, 23.3493", \
            "0.225248, 1.69332, 3.16187, 4.16052, 5.1586, 8.49511, 23.335", \
            "0.233663, 1.69377, 3.16028, 4.16076, 5.15497, 8.50047, 23.3389", \
            "0.23829, 1.6932, 3.16372, 4.16027, 5.15918, 8.5007, 23.3388", \
            "0.255298, 1.69553, 3.16207, 4.16157, 5.15518, 8.49991, 23.3441", \
            "0.388918, 1.76456, 3.20578, 4.18561, 5.1763, 8.50629, 23.3512" \
          );
        }
        cell_fall (input_7x7_1) {
          values ( \
            "0.0172594, 0.0603903, 0.102652, 0.131277, 0.159659, 0.254714, 0.676181", \
            "0.0397779, 0.0953359, 0.137293, 0.165655, 0.19405, 0.289107, 0.710242", \
            "0.0515158, 0.129527, 0.172364, 0.200791, 0.229045, 0.323985, 0.744582", \
            "0.0591823, 0.158095, 0.208225, 0.23644, 0.264604, 0.359165, 0.779419", \
            "0.0645449, 0.182099, 0.240893, 0.271914, 0.299986, 0.393922, 0.814655", \
            "0.0752108, 0.254415, 0.343444, 0.389782, 0.429258, 0.5364, 0.953653", \
            "0.0443708, 0.437535, 0.650661, 0.760999, 0.855331, 1.10581, 1.77913" \
          );
        }
        fall_transition (input_7x7_1) {
          values ( \
            "0.0103603, 0.0677888, 0.12488, 0.162787, 0.200952, 0.330092, 0.902433", \
            "0.0271426, 0.0708661, 0.12408, 0.162952, 0.201928, 0.330269, 0.901434", \
            "0.0417138, 0.0855504, 0.131036, 0.164863, 0.202487, 0.330393, 0.90183", \
            "0.0546611, 0.104836, 0.14272, 0.174164, 0.208539, 0.33001, 0.900524", \
            "0.0662376, 0.124023, 0.159571, 0.187599, 0.218384, 0.334716, 0.902382", \
            "0.110511, 0.193997, 0.238176, 0.263806, 0.285839, 0.376959, 0.902424", \
            "0.319665, 0.514697, 0.60776, 0.653204, 0.700139, 0.821092, 1.19975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_input_7x7_1) {
          values ( \
            "0.00488922, 0.00509025, 0.00511167, 0.00510091, 0.00511208, 0.00508123, 0.00491844", \
            "0.00476849, 0.00494839, 0.0050068, 0.00502453, 0.00502984, 0.00501841, 0.00483067", \
            "0.00475158, 0.00488722, 0.00494906, 0.00496868, 0.00498069, 0.0049822, 0.0048199", \
            "0.00475371, 0.00486049, 0.00491314, 0.00493708, 0.00494749, 0.00495704, 0.00481025", \
            "0.00477947, 0.00485028, 0.00489343, 0.00491392, 0.00492575, 0.00493644, 0.00480486", \
            "0.00512246, 0.00494101, 0.0049225, 0.00492393, 0.00492475, 0.00491673, 0.00479114", \
            "0.00929582, 0.00749119, 0.00697341, 0.00672131, 0.0065243, 0.00610256, 0.0053681" \
          );
        }
        fall_power (energy_input_7x7_1) {
          values ( \
            "-0.000262428, -0.000240515, -0.000159399, -0.000242328, -0.00022831, -0.000216878, -0.000184217", \
            "-0.000398226, -0.000344255, -0.000341625, -0.000340196, -0.00033929, -0.000329286, -0.000293919", \
            "-0.000365215, -0.000340239, -0.000344985, -0.000346465, -0.000348317, -0.00034141, -0.000308542", \
            "-0.000267849, -0.000317383, -0.000328237, -0.000333871, -0.000338156, -0.000333784, -0.000312452", \
            "-0.000145082, -0.000274768, -0.000300177, -0.000311291, -0.000318783, -0.000322472, -0.000306744", \
            "0.000514199, 1.61985e-05, -9.5964e-05, -0.000139864, -0.000172385, -0.00021488, -0.000264465", \
            "0.00543033, 0.00337495, 0.00254146, 0.00218658, 0.00191614, 0.00136193, 0.000561166" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_rise (input_7x6_1) {
          values ( \
            "0.240054, 1.40636, 2.55557, 4.10663, 6.7071, 18.2618", \
            "0.267248, 1.4317, 2.58238, 4.13948, 6.74267, 18.299", \
            "0.305754, 1.46612, 2.61693, 4.17451, 6.7793, 18.34", \
            "0.346106, 1.50391, 2.65352, 4.21155, 6.81727, 18.3793", \
            "0.386611, 1.54264, 2.69225, 4.2499, 6.85521, 18.418", \
            "0.552407, 1.70366, 2.852, 4.40773, 7.01322, 18.5783", \
            "1.3057, 2.6949, 3.837, 5.39061, 7.99173, 19.5518" \
          );
        }
        rise_transition (input_7x6_1) {
          values ( \
            "0.222905, 1.69222, 3.18638, 5.15793, 8.49971, 23.351", \
            "0.22362, 1.69286, 3.15961, 5.15542, 8.49823, 23.3403", \
            "0.223969, 1.69242, 3.16083, 5.15705, 8.49907, 23.3416", \
            "0.224211, 1.69273, 3.16108, 5.15864, 8.50009, 23.3525", \
            "0.223024, 1.69408, 3.16385, 5.15902, 8.49995, 23.3507", \
            "0.255646, 1.69556, 3.16396, 5.15887, 8.49433, 23.3523", \
            "0.580724, 1.73349, 3.17035, 5.16727, 8.50796, 23.3596" \
          );
        }
        cell_fall (input_7x6_1) {
          values ( \
            "0.0177778, 0.0597813, 0.101574, 0.158339, 0.253032, 0.67368", \
            "0.0393267, 0.0948223, 0.136781, 0.193233, 0.287571, 0.708522", \
            "0.0487098, 0.128508, 0.17155, 0.227852, 0.322832, 0.743247", \
            "0.053457, 0.156063, 0.206963, 0.263403, 0.357781, 0.778501", \
            "0.0554528, 0.179621, 0.238734, 0.298708, 0.393088, 0.81349", \
            "0.0481901, 0.246182, 0.338221, 0.42702, 0.535166, 0.953774", \
            "-0.162717, 0.360355, 0.600217, 0.820871, 1.0853, 1.77236" \
          );
        }
        fall_transition (input_7x6_1) {
          values ( \
            "0.0092391, 0.0657992, 0.123067, 0.20118, 0.330083, 0.900137", \
            "0.0242075, 0.0689991, 0.122999, 0.200289, 0.329109, 0.898907", \
            "0.0375605, 0.0838136, 0.128483, 0.202127, 0.328758, 0.898469", \
            "0.0502099, 0.104292, 0.141923, 0.20782, 0.32964, 0.899135", \
            "0.0624108, 0.123424, 0.159886, 0.216161, 0.335104, 0.90052", \
            "0.106775, 0.193772, 0.240645, 0.286202, 0.378643, 0.902838", \
            "0.316648, 0.536779, 0.629927, 0.722146, 0.840119, 1.20458" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_input_7x6_1) {
          values ( \
            "0.00386032, 0.00413206, 0.00416039, 0.00416821, 0.00413675, 0.00397755", \
            "0.00368939, 0.0039402, 0.00402082, 0.00405562, 0.00405161, 0.00387567", \
            "0.00365214, 0.00385419, 0.00393608, 0.00398232, 0.0039966, 0.00385069", \
            "0.00363493, 0.00380894, 0.00388328, 0.00393322, 0.00395636, 0.00382666", \
            "0.00362504, 0.00377948, 0.00384477, 0.0038966, 0.00392189, 0.00381334", \
            "0.0036167, 0.00371958, 0.00376845, 0.00380907, 0.0038342, 0.00375511", \
            "0.00389814, 0.0036923, 0.0036827, 0.00368699, 0.0036886, 0.00359332" \
          );
        }
        fall_power (energy_input_7x6_1) {
          values ( \
            "-0.000449973, -0.000413058, -0.000409955, -0.000409651, -0.000409166, -0.000409125", \
            "-0.000541691, -0.000426744, -0.000417936, -0.000412794, -0.000412142, -0.000410375", \
            "-0.000593689, -0.000438413, -0.000424163, -0.000417347, -0.000414498, -0.000409886", \
            "-0.000632102, -0.000448905, -0.000431707, -0.000421846, -0.000414951, -0.000411595", \
            "-0.000654581, -0.000458664, -0.000436788, -0.000426606, -0.000417465, -0.000410799", \
            "-0.000680941, -0.000487745, -0.000451217, -0.000435112, -0.000426245, -0.00041496", \
            "-0.000360092, -0.000442375, -0.000425039, -0.000411619, -0.000401436, -0.000399612" \
          );
        }
      }
    }
  }
  cell (CPFF_X1) {
    area : 94.3488;
    retention_cell : "cpff";
    dont_use : true;
    cell_leakage_power : 289.298;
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
      value : 347.316;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 361.657;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 270.873;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 241.189;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 262.743;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 277.083;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 229.967;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 244.307;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 404.938;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 335.829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 308.13;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 259.374;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 323.939;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 251.514;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 291.165;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 218.738;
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
      capacitance : 0.016334;
      rise_capacitance : 0.0163391;
      fall_capacitance : 0.016329;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00637823" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0218933" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0284375, 0.734566, 1.51567", \
            "0.000625, 0.650503, 1.3691", \
            "-0.0225, 0.589878, 1.26286" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.277656, 0.941931, 1.88576", \
            "0.179531, 0.905721, 1.84362", \
            "0.0860937, 0.871096, 1.80253" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.106562, 1.00727, 1.94103", \
            "0.130313, 1.01857, 1.95816", \
            "0.154063, 1.04266, 1.9754" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.106562, 0.868799, 1.66792", \
            "0.130313, 0.830359, 1.56868", \
            "0.154063, 0.809411, 1.49524" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0126432;
      rise_capacitance : 0.0126441;
      fall_capacitance : 0.0126422;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00552467" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0219591" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.113843, 0.185737, 0.266757" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "1.85962, 1.77289, 1.71266" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.0089754;
      rise_capacitance : 0.00897628;
      fall_capacitance : 0.00897451;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00030124" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0178726" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.0071875, 0.0589328, -0.0445594", \
            "-0.035, 0.0311203, -0.0676844", \
            "-0.0628125, 0.00799531, -0.0954969" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "1.56945, 2.09735, 2.76687", \
            "1.47636, 2.01059, 2.68541", \
            "1.39832, 1.92763, 2.60649" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.051875, 0.0868328, 0.304261", \
            "0.0803125, 0.0965203, 0.299886", \
            "0.10875, 0.110895, 0.300198" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-1.103, -1.63179, -2.29131", \
            "-1.07731, -1.60639, -2.27199", \
            "-1.07231, -1.60139, -2.26699" \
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
            "0.103746, 0.143416, 0.17349, 0.227896, 0.300569, 0.42228, 0.957346", \
            "0.119192, 0.158841, 0.188878, 0.243583, 0.316857, 0.439067, 0.974157", \
            "0.135056, 0.174658, 0.204687, 0.25995, 0.334205, 0.457454, 0.993109", \
            "0.146103, 0.185657, 0.215758, 0.271859, 0.347325, 0.471608, 1.00805", \
            "0.157195, 0.19675, 0.227086, 0.284456, 0.361569, 0.487212, 1.02483" \
          );
        }
        rise_transition (input_5x7_1) {
          values ( \
            "0.0273039, 0.0641297, 0.098841, 0.173761, 0.278646, 0.457646, 1.23093", \
            "0.0273249, 0.0641038, 0.0992388, 0.174582, 0.280274, 0.458334, 1.23065", \
            "0.0274793, 0.0643267, 0.0997837, 0.176465, 0.283226, 0.460578, 1.23181", \
            "0.0275823, 0.0642533, 0.100611, 0.179085, 0.287408, 0.463546, 1.23244", \
            "0.0278793, 0.0646166, 0.102135, 0.182572, 0.291433, 0.468597, 1.23417" \
          );
        }
        cell_fall (input_5x7_1) {
          values ( \
            "0.124116, 0.158664, 0.18217, 0.22166, 0.268754, 0.342686, 0.6676", \
            "0.141027, 0.175789, 0.199344, 0.238812, 0.285716, 0.359664, 0.684337", \
            "0.158111, 0.192976, 0.216604, 0.255986, 0.302668, 0.376542, 0.701422", \
            "0.169966, 0.204872, 0.228608, 0.26786, 0.31435, 0.388228, 0.713068", \
            "0.181815, 0.216869, 0.240634, 0.279688, 0.325994, 0.399821, 0.724618" \
          );
        }
        fall_transition (input_5x7_1) {
          values ( \
            "0.0279223, 0.0522736, 0.0732741, 0.112677, 0.16717, 0.260662, 0.700074", \
            "0.0280316, 0.0524958, 0.0733808, 0.112622, 0.166817, 0.26146, 0.695886", \
            "0.0280819, 0.0527672, 0.0733975, 0.11243, 0.166757, 0.260488, 0.696081", \
            "0.0282052, 0.0530325, 0.073388, 0.112258, 0.166571, 0.260747, 0.697045", \
            "0.0282509, 0.0530224, 0.0732855, 0.111793, 0.166177, 0.261539, 0.69786" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_5x7_1) {
          values ( \
            "0.0193363, 0.0195412, 0.0195329, 0.0194119, 0.0193483, 0.0195496, 0.0195542", \
            "0.0193575, 0.0195457, 0.0195358, 0.0194009, 0.0195405, 0.0196748, 0.0191482", \
            "0.0197579, 0.0199285, 0.019901, 0.019754, 0.0198933, 0.0200515, 0.019592", \
            "0.0201656, 0.0203146, 0.0202674, 0.0201265, 0.0202672, 0.0204449, 0.0200384", \
            "0.020658, 0.020785, 0.020733, 0.0206094, 0.0207377, 0.0209281, 0.0205556" \
          );
        }
        fall_power (energy_input_5x7_1) {
          values ( \
            "0.0282705, 0.0283131, 0.0284118, 0.0287865, 0.02861, 0.0286703, 0.0288116", \
            "0.0285761, 0.0286216, 0.0287149, 0.0287948, 0.0288467, 0.0289205, 0.0290539", \
            "0.029257, 0.0293068, 0.0293944, 0.0294712, 0.0295218, 0.0295973, 0.0297347", \
            "0.0298051, 0.0298571, 0.0299385, 0.0300134, 0.0300643, 0.0301407, 0.0302802", \
            "0.0303813, 0.0304349, 0.0305123, 0.0305844, 0.0306355, 0.0307099, 0.0308534" \
          );
        }
      }
    }
  }
  cell (CPFF_X2) {
    area : 96.1632;
    retention_cell : "cpff";
    dont_use : true;
    cell_leakage_power : 354.891;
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
      value : 434.109;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&!SC_FF&Q";
      value : 406.052;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&!Q";
      value : 357.665;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!CLK&SC_FF&Q";
      value : 285.583;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&!Q";
      value : 349.535;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&!SC_FF&Q";
      value : 321.477;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&!Q";
      value : 316.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&CLK&SC_FF&Q";
      value : 288.701;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&!Q";
      value : 491.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&!SC_FF&Q";
      value : 380.223;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&!Q";
      value : 394.923;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!CLK&SC_FF&Q";
      value : 303.768;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&!Q";
      value : 410.732;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&!SC_FF&Q";
      value : 295.908;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&!Q";
      value : 377.957;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&CLK&SC_FF&Q";
      value : 263.134;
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
      capacitance : 0.0166905;
      rise_capacitance : 0.0166972;
      fall_capacitance : 0.0166837;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00659432" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0224157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0245312, 0.739566, 1.53707", \
            "-0.00328125, 0.660191, 1.39797", \
            "-0.0217187, 0.599566, 1.29812" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.296406, 0.939128, 1.88196", \
            "0.198281, 0.903041, 1.83991", \
            "0.109531, 0.874177, 1.81041" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.110469, 1.00999, 1.95467", \
            "0.138906, 1.02762, 1.95967", \
            "0.162656, 1.05188, 1.98917" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.114375, 0.887555, 1.69825", \
            "0.138125, 0.853724, 1.60772", \
            "0.161875, 0.837381, 1.54238" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0127902;
      rise_capacitance : 0.0127914;
      fall_capacitance : 0.0127889;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00560939" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0222203" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.128418, 0.198904, 0.275809" \
          );
        }
        fall_constraint (related_3_2) {
          values ( \
            "1.90659, 1.82943, 1.77851" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00924305;
      rise_capacitance : 0.00924463;
      fall_capacitance : 0.00924147;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000340488" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0182961" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.005625, 0.0577719, -0.0437562", \
            "-0.038125, 0.0299594, -0.0715687", \
            "-0.0659375, 0.00683438, -0.0993812" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "1.62219, 2.15206, 2.82794", \
            "1.53594, 2.0629, 2.7269", \
            "1.46414, 1.97765, 2.64668" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.0635938, 0.0931047, 0.31598", \
            "0.0920312, 0.102792, 0.311605", \
            "0.120469, 0.117167, 0.311917" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-1.14892, -1.66682, -2.33724", \
            "-1.12238, -1.65141, -2.31763", \
            "-1.11738, -1.64641, -2.31263" \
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
            "0.11057, 0.136601, 0.155381, 0.187179, 0.227881, 0.295373, 0.580009", \
            "0.125894, 0.151929, 0.170732, 0.202684, 0.243921, 0.312243, 0.59816", \
            "0.141558, 0.167642, 0.186437, 0.218753, 0.260899, 0.330709, 0.619125", \
            "0.152533, 0.178636, 0.197526, 0.230421, 0.273883, 0.345644, 0.636866", \
            "0.163626, 0.189826, 0.208925, 0.242922, 0.288468, 0.363087, 0.658668" \
          );
        }
        rise_transition (input_5x7_1) {
          values ( \
            "0.0264289, 0.0471031, 0.0650067, 0.104293, 0.161876, 0.258143, 0.655847", \
            "0.0264389, 0.0471919, 0.0653498, 0.105371, 0.163886, 0.259958, 0.657074", \
            "0.0264845, 0.0472196, 0.0659007, 0.10726, 0.167267, 0.265499, 0.660847", \
            "0.0265145, 0.0475876, 0.0667513, 0.110084, 0.171901, 0.271511, 0.665046", \
            "0.0267243, 0.0481869, 0.0684678, 0.11478, 0.179012, 0.280472, 0.669671" \
          );
        }
        cell_fall (input_5x7_1) {
          values ( \
            "0.131549, 0.157049, 0.174042, 0.200403, 0.229619, 0.271348, 0.436916", \
            "0.148548, 0.174196, 0.191139, 0.217538, 0.246678, 0.288254, 0.45383", \
            "0.165691, 0.191336, 0.208404, 0.234829, 0.263813, 0.305221, 0.470925", \
            "0.177511, 0.203278, 0.220413, 0.246795, 0.275616, 0.31688, 0.482632", \
            "0.189513, 0.215354, 0.232534, 0.258839, 0.287438, 0.328581, 0.494174" \
          );
        }
        fall_transition (input_5x7_1) {
          values ( \
            "0.0314004, 0.0472235, 0.0592679, 0.0800773, 0.10607, 0.150477, 0.360849", \
            "0.0316374, 0.0473251, 0.0595096, 0.0800473, 0.106059, 0.150301, 0.359844", \
            "0.0318731, 0.0477006, 0.0596167, 0.0798905, 0.105816, 0.149367, 0.359313", \
            "0.0319689, 0.0476239, 0.0596084, 0.0797429, 0.105435, 0.1497, 0.360293", \
            "0.0322333, 0.0479174, 0.0596645, 0.0794195, 0.105084, 0.149468, 0.360601" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_input_5x7_1) {
          values ( \
            "0.0224817, 0.0225582, 0.02269, 0.0226319, 0.0223359, 0.0223127, 0.0225004", \
            "0.0224898, 0.0225725, 0.0226839, 0.0225646, 0.022414, 0.0226966, 0.0231279", \
            "0.0228535, 0.0229365, 0.0230252, 0.0228567, 0.0227031, 0.0229901, 0.0234832", \
            "0.0232514, 0.0233194, 0.0233778, 0.0231779, 0.0230369, 0.0233434, 0.023903", \
            "0.0237472, 0.0237832, 0.0238309, 0.0235975, 0.023452, 0.0238195, 0.0244017" \
          );
        }
        fall_power (energy_input_5x7_1) {
          values ( \
            "0.0325899, 0.0323327, 0.0324006, 0.0328268, 0.0327206, 0.0328476, 0.0330958", \
            "0.0328943, 0.0326349, 0.0326998, 0.0328334, 0.0329555, 0.0330687, 0.0332849", \
            "0.0335792, 0.0333177, 0.0333867, 0.0335108, 0.0336272, 0.0337378, 0.0339594", \
            "0.0341347, 0.0338727, 0.033935, 0.0340543, 0.0341668, 0.0342757, 0.0345032", \
            "0.0347261, 0.034463, 0.0345165, 0.034631, 0.0347403, 0.0348478, 0.0350775" \
          );
        }
      }
    }
  }
  cell (CPLT_X1) {
    area : 105.235;
    retention_cell : "cplt";
    dont_use : true;
    cell_leakage_power : 255.828;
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
      value : 298.197;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&!SC_FF&Q";
      value : 268.513;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&SC_FF&!Q";
      value : 264.393;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&!GATE&SC_FF&Q";
      value : 234.709;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&!SC_FF&!Q";
      value : 263.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&SC_FF&!Q";
      value : 189.375;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D&GATE&SC_FF&Q";
      value : 203.715;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&!SC_FF&!Q";
      value : 335.454;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&!SC_FF&Q";
      value : 286.698;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&SC_FF&!Q";
      value : 301.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&!GATE&SC_FF&Q";
      value : 252.895;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&!SC_FF&Q";
      value : 253.469;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&SC_FF&!Q";
      value : 250.572;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D&GATE&SC_FF&Q";
      value : 178.146;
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
      capacitance : 0.0180164;
      rise_capacitance : 0.0180232;
      fall_capacitance : 0.0180095;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00337524" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.020673" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (related_3x3_1) {
          values ( \
            "0.126094, 0.446253, 0.618588", \
            "0.154531, 0.474691, 0.647025", \
            "0.192344, 0.503128, 0.675462" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "0.114375, 0.504584, 0.749334", \
            "0.1475, 0.542397, 0.782459", \
            "0.185313, 0.580209, 0.816801" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (related_3x3_1) {
          values ( \
            "-0.0926563, -0.403575, -0.561981", \
            "-0.125156, -0.436075, -0.603856", \
            "-0.152969, -0.463888, -0.636356" \
          );
        }
        fall_constraint (related_3x3_1) {
          values ( \
            "-0.0770313, -0.445142, -0.660741", \
            "-0.104844, -0.487017, -0.707303", \
            "-0.127969, -0.528892, -0.744491" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.0143323;
      rise_capacitance : 0.0143629;
      fall_capacitance : 0.0143018;
      max_transition : 0.15;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.0159444" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0141881" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (related_3_2) {
          values ( \
            "0.575391, 0.628516, 0.675781" \
          );
        }
      }
    }
    pin (SC_FF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (save_restore, 0);
      capacitance : 0.00817361;
      rise_capacitance : 0.00817379;
      fall_capacitance : 0.00817343;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00439379" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00439547" \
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
            "0.472673, 0.603591, 0.675832, 0.79525, 1.3258", \
            "0.48308, 0.614039, 0.68631, 0.805542, 1.33534", \
            "0.493164, 0.624116, 0.696318, 0.815703, 1.34546", \
            "0.498771, 0.629751, 0.701903, 0.821259, 1.35103", \
            "0.50349, 0.634388, 0.706577, 0.826114, 1.3555" \
          );
        }
        rise_transition (input_5x5_1) {
          values ( \
            "0.0331756, 0.175105, 0.27518, 0.44656, 1.21793", \
            "0.0330895, 0.174426, 0.275226, 0.444741, 1.21234", \
            "0.0331182, 0.175111, 0.274065, 0.444253, 1.21193", \
            "0.0331728, 0.175104, 0.275154, 0.444326, 1.21265", \
            "0.0331453, 0.175041, 0.275067, 0.445992, 1.21387" \
          );
        }
        cell_fall (input_5x5_1) {
          values ( \
            "0.502476, 0.596346, 0.642197, 0.7161, 1.04151", \
            "0.513367, 0.607216, 0.653074, 0.726971, 1.05205", \
            "0.523669, 0.61758, 0.663314, 0.737223, 1.06228", \
            "0.52923, 0.623128, 0.668952, 0.742843, 1.06783", \
            "0.533944, 0.627845, 0.673696, 0.74757, 1.07248" \
          );
        }
        fall_transition (input_5x5_1) {
          values ( \
            "0.0278223, 0.109364, 0.164501, 0.260931, 0.70452", \
            "0.0277806, 0.109289, 0.164501, 0.261017, 0.698505", \
            "0.0276682, 0.109601, 0.164558, 0.260001, 0.698472", \
            "0.0278096, 0.109525, 0.164509, 0.260948, 0.698185", \
            "0.0276266, 0.109146, 0.164509, 0.260778, 0.697574" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_input_5x5_1) {
          values ( \
            "0.0358051, 0.0355288, 0.0354528, 0.0355211, 0.0356324", \
            "0.0354272, 0.0351794, 0.0352649, 0.035435, 0.0350548", \
            "0.0352859, 0.0350186, 0.0350585, 0.0352665, 0.0349461", \
            "0.0352332, 0.0349877, 0.0349718, 0.0351865, 0.0349205", \
            "0.035221, 0.0349733, 0.034922, 0.0351495, 0.0349311" \
          );
        }
        fall_power (energy_input_5x5_1) {
          values ( \
            "0.0425042, 0.0427882, 0.0427498, 0.0428095, 0.042916", \
            "0.0421397, 0.0423188, 0.0423819, 0.0424285, 0.042533", \
            "0.0419988, 0.0421726, 0.0422286, 0.0422861, 0.0423863", \
            "0.0419596, 0.0421389, 0.0421866, 0.0422531, 0.0423431", \
            "0.0419455, 0.0421234, 0.0421762, 0.0422357, 0.0423378" \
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
            "0.13843, 0.264911, 0.336866, 0.456367, 0.98539", \
            "0.204932, 0.331461, 0.403447, 0.522731, 1.05245", \
            "0.262626, 0.390259, 0.462206, 0.581979, 1.11112", \
            "0.308696, 0.440636, 0.512804, 0.632265, 1.16203", \
            "0.34821, 0.483762, 0.556467, 0.676127, 1.20533", \
            "0.523252, 0.677869, 0.751513, 0.871822, 1.40272", \
            "0.652088, 0.823013, 0.898177, 1.01842, 1.55411" \
          );
        }
        rise_transition (input_7x5_1) {
          values ( \
            "0.026813, 0.17278, 0.274961, 0.445969, 1.21603", \
            "0.0270384, 0.172788, 0.274502, 0.445315, 1.21337", \
            "0.0287641, 0.173102, 0.275564, 0.446675, 1.21426", \
            "0.0312475, 0.174806, 0.27629, 0.446653, 1.2136", \
            "0.0335025, 0.17619, 0.274502, 0.44768, 1.21546", \
            "0.0448021, 0.185876, 0.28199, 0.452328, 1.21721", \
            "0.053518, 0.194434, 0.286585, 0.455061, 1.21989" \
          );
        }
        cell_fall (input_7x5_1) {
          values ( \
            "0.156508, 0.250766, 0.296602, 0.370408, 0.69559", \
            "0.21859, 0.312746, 0.35867, 0.432677, 0.757931", \
            "0.288432, 0.383594, 0.429498, 0.503501, 0.82883", \
            "0.34814, 0.450434, 0.496859, 0.57087, 0.896287", \
            "0.399398, 0.509369, 0.556942, 0.631297, 0.956711", \
            "0.627412, 0.769087, 0.82159, 0.899189, 1.22719", \
            "0.795695, 0.960408, 1.01748, 1.09808, 1.42542" \
          );
        }
        fall_transition (input_7x5_1) {
          values ( \
            "0.0276293, 0.10978, 0.16469, 0.259948, 0.699784", \
            "0.0275936, 0.109841, 0.164267, 0.261946, 0.698057", \
            "0.0301707, 0.110303, 0.16522, 0.261387, 0.698565", \
            "0.0367357, 0.113861, 0.16643, 0.260806, 0.699019", \
            "0.0420639, 0.119079, 0.170831, 0.262841, 0.699443", \
            "0.0691478, 0.146167, 0.192019, 0.277555, 0.704499", \
            "0.0908647, 0.168725, 0.210912, 0.28898, 0.710044" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        when : "GATE&!SC_FF";
        rise_power (energy_input_7x5_1) {
          values ( \
            "0.00496661, 0.00503968, 0.0050626, 0.00528061, 0.00525927", \
            "0.00295172, 0.00299224, 0.00309459, 0.00329578, 0.00288066", \
            "0.00327948, 0.00324858, 0.00313945, 0.00344503, 0.0032562", \
            "0.00394869, 0.0038675, 0.00372911, 0.0039438, 0.00399053", \
            "0.00465337, 0.0044945, 0.00433691, 0.00430134, 0.00464215", \
            "0.00942664, 0.00907323, 0.00903881, 0.00932087, 0.0083486", \
            "0.014563, 0.01401, 0.0137528, 0.0133785, 0.0132404" \
          );
        }
        fall_power (energy_input_7x5_1) {
          values ( \
            "0.0521727, 0.052546, 0.0525049, 0.0525367, 0.0525927", \
            "0.0497102, 0.0499009, 0.0499581, 0.050014, 0.0500867", \
            "0.0504518, 0.0504575, 0.0505238, 0.0505749, 0.0506849", \
            "0.0515492, 0.0513645, 0.0514135, 0.0514743, 0.0515638", \
            "0.0528257, 0.0524355, 0.0524624, 0.0525121, 0.0525984", \
            "0.0609386, 0.0594892, 0.059314, 0.0592743, 0.0592586", \
            "0.069173, 0.0669128, 0.0666071, 0.0663922, 0.0662038" \
          );
        }
      }
      timing () {
        related_pin : "SC_FF";
        timing_type : falling_edge;
        when : "GATE";
        sdf_cond : "GATE";
        cell_rise (input_6x5_1) {
          values ( \
            "0.507411, 0.638391, 0.71071, 0.829904, 1.35914", \
            "0.557558, 0.688472, 0.760934, 0.87999, 1.40968", \
            "0.63202, 0.762886, 0.835246, 0.954317, 1.48411", \
            "0.788664, 0.919801, 0.991947, 1.11137, 1.64061", \
            "1.23516, 1.3674, 1.43972, 1.55861, 2.08779", \
            "1.59102, 1.72625, 1.79898, 1.91834, 2.44734" \
          );
        }
        rise_transition (input_6x5_1) {
          values ( \
            "0.0332367, 0.17511, 0.275197, 0.44532, 1.21529", \
            "0.0331875, 0.175107, 0.27517, 0.444257, 1.2141", \
            "0.0332633, 0.175104, 0.275189, 0.445861, 1.21243", \
            "0.0331774, 0.1751, 0.27516, 0.445536, 1.21623", \
            "0.0349895, 0.174972, 0.275335, 0.444113, 1.22033", \
            "0.0376719, 0.175707, 0.275448, 0.444751, 1.21487" \
          );
        }
        cell_fall (input_6x5_1) {
          values ( \
            "0.538198, 0.632045, 0.677899, 0.751779, 1.07718", \
            "0.588883, 0.682709, 0.72848, 0.802388, 1.12779", \
            "0.663777, 0.757738, 0.803443, 0.87735, 1.20242", \
            "0.820545, 0.914441, 0.960311, 1.03416, 1.3596", \
            "1.26897, 1.3628, 1.40866, 1.4824, 1.80746", \
            "1.6269, 1.7205, 1.76628, 1.84026, 2.16481" \
          );
        }
        fall_transition (input_6x5_1) {
          values ( \
            "0.0277961, 0.109348, 0.164558, 0.260938, 0.704801", \
            "0.0278124, 0.109227, 0.164549, 0.260808, 0.699226", \
            "0.0277828, 0.109843, 0.164557, 0.260934, 0.700338", \
            "0.0277726, 0.109364, 0.164501, 0.260851, 0.701144", \
            "0.0277765, 0.108983, 0.164608, 0.259592, 0.705048", \
            "0.028, 0.10965, 0.164416, 0.260188, 0.700581" \
          );
        }
      }
      internal_power () {
        related_pin : "SC_FF";
        when : "GATE";
        rise_power (energy_input_6x5_1) {
          values ( \
            "0.0431364, 0.0428396, 0.0427757, 0.0428126, 0.0429372", \
            "0.0418043, 0.0415439, 0.0414625, 0.0416932, 0.041534", \
            "0.0415597, 0.041288, 0.0412121, 0.0412711, 0.0413436", \
            "0.0414359, 0.0411483, 0.0410587, 0.0407309, 0.0412511", \
            "0.0442106, 0.0438073, 0.043691, 0.0429223, 0.0434741", \
            "0.0470177, 0.0466514, 0.0467173, 0.0460118, 0.0447294" \
          );
        }
        fall_power (energy_input_6x5_1) {
          values ( \
            "0.0495776, 0.049855, 0.0498321, 0.0498789, 0.0499681", \
            "0.0482751, 0.0484561, 0.0485124, 0.048567, 0.0486488", \
            "0.0480517, 0.0482337, 0.0482955, 0.0483422, 0.0484282", \
            "0.0479808, 0.0481664, 0.048221, 0.048272, 0.0483587", \
            "0.0510746, 0.0512509, 0.0513087, 0.0513638, 0.0514594", \
            "0.0540274, 0.0541863, 0.0542372, 0.0542861, 0.0543833" \
          );
        }
      }
    }
  }
}
