/* Hand-written test input: the prototype Liberty of ddpl_dff_1 (placeholder numbers) in the header of the typ_1p20V_25C library. */
library (updrail_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  comment : "Inputs are driven by straight ramps; an index slew is the 20 % to 80 % time of the ramp.";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.06");
  }
  lu_table_template (qc_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.0001, 0.00025, 0.0005, 0.00075, 0.001");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.06");
  }
  cell (ddpl_dff_1) {
    area : 636.25;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 3000;
    leakage_power () {
      when : "CLK&D&D_N&QC";
      value : 3000;
    }
    statetable ("CLK D D_N", "IS IR IQ") {
      table : "R - - : H L - : L L H, \
               R - - : L H - : L L L, \
               R - - : L L - : L L X, \
               H - - : - - - : L L N, \
               L L L : L L - : X X N, \
               L L H : L L - : H L N, \
               L H L : L L - : L H N, \
               L - - : - - - : N N N";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.2055");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.2119");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.2055");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.2119");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
    }
    pin (QC) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.001;
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (qc_template) {
          values ("0.82198, 0.82258, 0.82358, 0.82458, 0.82558",\
                "0.84538, 0.84598, 0.84698, 0.84798, 0.84898",\
                "0.91522, 0.91582, 0.91682, 0.91782, 0.91882",\
                "1.0086, 1.0092, 1.0102, 1.0112, 1.0122",\
                "1.1953, 1.1959, 1.1969, 1.1979, 1.1989");
        }
        rise_transition (qc_template) {
          values ("0.05598, 0.05658, 0.05758, 0.05858, 0.05958",\
                "0.07938, 0.07998, 0.08098, 0.08198, 0.08298",\
                "0.14922, 0.14982, 0.15082, 0.15182, 0.15282",\
                "0.24264, 0.24324, 0.24424, 0.24524, 0.24624",\
                "0.4293, 0.4299, 0.4309, 0.4319, 0.4329");
        }
        cell_fall (qc_template) {
          values ("0.66198, 0.66258, 0.66358, 0.66458, 0.66558",\
                "0.68538, 0.68598, 0.68698, 0.68798, 0.68898",\
                "0.75522, 0.75582, 0.75682, 0.75782, 0.75882",\
                "0.84864, 0.84924, 0.85024, 0.85124, 0.85224",\
                "1.0353, 1.0359, 1.0369, 1.0379, 1.0389");
        }
        fall_transition (qc_template) {
          values ("0.05598, 0.05658, 0.05758, 0.05858, 0.05958",\
                "0.07938, 0.07998, 0.08098, 0.08198, 0.08298",\
                "0.14922, 0.14982, 0.15082, 0.15182, 0.15282",\
                "0.24264, 0.24324, 0.24424, 0.24524, 0.24624",\
                "0.4293, 0.4299, 0.4309, 0.4319, 0.4329");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "QC";
        sdf_cond : "QC";
        cell_rise (delay_template) {
          values ("0.12958, 0.14158, 0.16558, 0.21918, 0.36558",\
                "0.15298, 0.16498, 0.18898, 0.24258, 0.38898",\
                "0.22282, 0.23482, 0.25882, 0.31242, 0.45882",\
                "0.31624, 0.32824, 0.35224, 0.40584, 0.55224",\
                "0.5029, 0.5149, 0.5389, 0.5925, 0.7389");
        }
        rise_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
        cell_fall (delay_template) {
          values ("0.15958, 0.17158, 0.19558, 0.24918, 0.39558",\
                "0.18298, 0.19498, 0.21898, 0.27258, 0.41898",\
                "0.25282, 0.26482, 0.28882, 0.34242, 0.48882",\
                "0.34624, 0.35824, 0.38224, 0.43584, 0.58224",\
                "0.5329, 0.5449, 0.5689, 0.6225, 0.7689");
        }
        fall_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!QC";
        sdf_cond : "!QC";
        cell_rise (delay_template) {
          values ("0.12958, 0.14158, 0.16558, 0.21918, 0.36558",\
                "0.15298, 0.16498, 0.18898, 0.24258, 0.38898",\
                "0.22282, 0.23482, 0.25882, 0.31242, 0.45882",\
                "0.31624, 0.32824, 0.35224, 0.40584, 0.55224",\
                "0.5029, 0.5149, 0.5389, 0.5925, 0.7389");
        }
        rise_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
        cell_fall (delay_template) {
          values ("0.88558, 0.89758, 0.92158, 0.97518, 1.1216",\
                "0.90898, 0.92098, 0.94498, 0.99858, 1.145",\
                "0.97882, 0.99082, 1.0148, 1.0684, 1.2148",\
                "1.0722, 1.0842, 1.1082, 1.1618, 1.3082",\
                "1.2589, 1.2709, 1.2949, 1.3485, 1.4949");
        }
        fall_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!QC";
        sdf_cond : "!QC";
        cell_rise (delay_template) {
          values ("0.12958, 0.14158, 0.16558, 0.21918, 0.36558",\
                "0.15298, 0.16498, 0.18898, 0.24258, 0.38898",\
                "0.22282, 0.23482, 0.25882, 0.31242, 0.45882",\
                "0.31624, 0.32824, 0.35224, 0.40584, 0.55224",\
                "0.5029, 0.5149, 0.5389, 0.5925, 0.7389");
        }
        rise_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
        cell_fall (delay_template) {
          values ("0.15958, 0.17158, 0.19558, 0.24918, 0.39558",\
                "0.18298, 0.19498, 0.21898, 0.27258, 0.41898",\
                "0.25282, 0.26482, 0.28882, 0.34242, 0.48882",\
                "0.34624, 0.35824, 0.38224, 0.43584, 0.58224",\
                "0.5329, 0.5449, 0.5689, 0.6225, 0.7689");
        }
        fall_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "QC";
        sdf_cond : "QC";
        cell_rise (delay_template) {
          values ("0.12958, 0.14158, 0.16558, 0.21918, 0.36558",\
                "0.15298, 0.16498, 0.18898, 0.24258, 0.38898",\
                "0.22282, 0.23482, 0.25882, 0.31242, 0.45882",\
                "0.31624, 0.32824, 0.35224, 0.40584, 0.55224",\
                "0.5029, 0.5149, 0.5389, 0.5925, 0.7389");
        }
        rise_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
        cell_fall (delay_template) {
          values ("0.88558, 0.89758, 0.92158, 0.97518, 1.1216",\
                "0.90898, 0.92098, 0.94498, 0.99858, 1.145",\
                "0.97882, 0.99082, 1.0148, 1.0684, 1.2148",\
                "1.0722, 1.0842, 1.1082, 1.1618, 1.3082",\
                "1.2589, 1.2709, 1.2949, 1.3485, 1.4949");
        }
        fall_transition (delay_template) {
          values ("0.05958, 0.07158, 0.09558, 0.14918, 0.29558",\
                "0.08298, 0.09498, 0.11898, 0.17258, 0.31898",\
                "0.15282, 0.16482, 0.18882, 0.24242, 0.38882",\
                "0.24624, 0.25824, 0.28224, 0.33584, 0.48224",\
                "0.4329, 0.4449, 0.4689, 0.5225, 0.6689");
        }
      }
    }
  }
}
