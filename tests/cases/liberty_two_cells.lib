/* ------------------------------------------------------------
   liberty_two_cells.lib: an AND2 of 7x7 tables, an XOR2 of 3x3
   ------------------------------------------------------------ */
library ("liberty_two_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    define (def_sim_opt, library, string);
    default_wire_load_mode : top;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("AND2_X1") {
        area : 6.256;
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        leakage_power () { value : 0.0021; when : "!A&!B"; }
        pin ("A") { direction : "input"; capacitance : 0.0016; rise_capacitance : 0.0016; fall_capacitance : 0.0015; }
        pin ("B") { direction : "input"; capacitance : 0.0017; rise_capacitance : 0.0017; fall_capacitance : 0.0016; }
        pin ("Y") {
            direction : "output";
            function : "A&B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.072, 0.073, 0.074, 0.075, 0.076, 0.077, 0.078", \
                            "0.082, 0.083, 0.084, 0.085, 0.086, 0.087, 0.088", \
                            "0.092, 0.093, 0.094, 0.095, 0.096, 0.097, 0.098", \
                            "0.102, 0.103, 0.104, 0.105, 0.106, 0.107, 0.108", \
                            "0.112, 0.113, 0.114, 0.115, 0.116, 0.117, 0.118", \
                            "0.122, 0.123, 0.124, 0.125, 0.126, 0.127, 0.128", \
                            "0.132, 0.133, 0.134, 0.135, 0.136, 0.137, 0.138");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.087, 0.088, 0.089, 0.090, 0.091, 0.092, 0.093", \
                            "0.097, 0.098, 0.099, 0.100, 0.101, 0.102, 0.103", \
                            "0.107, 0.108, 0.109, 0.110, 0.111, 0.112, 0.113", \
                            "0.117, 0.118, 0.119, 0.120, 0.121, 0.122, 0.123", \
                            "0.127, 0.128, 0.129, 0.130, 0.131, 0.132, 0.133", \
                            "0.137, 0.138, 0.139, 0.140, 0.141, 0.142, 0.143", \
                            "0.147, 0.148, 0.149, 0.150, 0.151, 0.152, 0.153");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.047, 0.048, 0.049, 0.050, 0.051, 0.052, 0.053", \
                            "0.057, 0.058, 0.059, 0.060, 0.061, 0.062, 0.063", \
                            "0.067, 0.068, 0.069, 0.070, 0.071, 0.072, 0.073", \
                            "0.077, 0.078, 0.079, 0.080, 0.081, 0.082, 0.083", \
                            "0.087, 0.088, 0.089, 0.090, 0.091, 0.092, 0.093", \
                            "0.097, 0.098, 0.099, 0.100, 0.101, 0.102, 0.103", \
                            "0.107, 0.108, 0.109, 0.110, 0.111, 0.112, 0.113");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.027, 0.028, 0.029, 0.030, 0.031, 0.032, 0.033", \
                            "0.037, 0.038, 0.039, 0.040, 0.041, 0.042, 0.043", \
                            "0.047, 0.048, 0.049, 0.050, 0.051, 0.052, 0.053", \
                            "0.057, 0.058, 0.059, 0.060, 0.061, 0.062, 0.063", \
                            "0.067, 0.068, 0.069, 0.070, 0.071, 0.072, 0.073", \
                            "0.077, 0.078, 0.079, 0.080, 0.081, 0.082, 0.083", \
                            "0.087, 0.088, 0.089, 0.090, 0.091, 0.092, 0.093");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.077, 0.078, 0.079, 0.080, 0.081, 0.082, 0.083", \
                            "0.087, 0.088, 0.089, 0.090, 0.091, 0.092, 0.093", \
                            "0.097, 0.098, 0.099, 0.100, 0.101, 0.102, 0.103", \
                            "0.107, 0.108, 0.109, 0.110, 0.111, 0.112, 0.113", \
                            "0.117, 0.118, 0.119, 0.120, 0.121, 0.122, 0.123", \
                            "0.127, 0.128, 0.129, 0.130, 0.131, 0.132, 0.133", \
                            "0.137, 0.138, 0.139, 0.140, 0.141, 0.142, 0.143");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.092, 0.093, 0.094, 0.095, 0.096, 0.097, 0.098", \
                            "0.102, 0.103, 0.104, 0.105, 0.106, 0.107, 0.108", \
                            "0.112, 0.113, 0.114, 0.115, 0.116, 0.117, 0.118", \
                            "0.122, 0.123, 0.124, 0.125, 0.126, 0.127, 0.128", \
                            "0.132, 0.133, 0.134, 0.135, 0.136, 0.137, 0.138", \
                            "0.142, 0.143, 0.144, 0.145, 0.146, 0.147, 0.148", \
                            "0.152, 0.153, 0.154, 0.155, 0.156, 0.157, 0.158");
                }
            }
        }
    }

    /* the timing groups of B come first, and the greater centre of each
       pair lies in either of its two groups */
    cell ("XOR2_X1") {
        area : 8.7584;
        pin ("A") { direction : "input"; capacitance : 0.0044; }
        pin ("B") { direction : "input"; capacitance : 0.0043; }
        pin ("Y") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.109, 0.110, 0.111", \
                            "0.119, 0.120, 0.121", \
                            "0.129, 0.130, 0.131");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.149, 0.150, 0.151", \
                            "0.159, 0.160, 0.161", \
                            "0.169, 0.170, 0.171");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.159, 0.160, 0.161", \
                            "0.169, 0.170, 0.171", \
                            "0.179, 0.180, 0.181");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.089, 0.090, 0.091", \
                            "0.099, 0.100, 0.101", \
                            "0.109, 0.110, 0.111");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.139, 0.140, 0.141", \
                            "0.149, 0.150, 0.151", \
                            "0.159, 0.160, 0.161");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.099, 0.100, 0.101", \
                            "0.109, 0.110, 0.111", \
                            "0.119, 0.120, 0.121");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.119, 0.120, 0.121", \
                            "0.129, 0.130, 0.131", \
                            "0.139, 0.140, 0.141");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.129, 0.130, 0.131", \
                            "0.139, 0.140, 0.141", \
                            "0.149, 0.150, 0.151");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.0031, 0.0032, 0.0033", "0.0041, 0.0042, 0.0043", "0.0051, 0.0052, 0.0053");
                }
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00884774, 0.156565");
                    values ("0.0021, 0.0022, 0.0023", "0.0031, 0.0032, 0.0033", "0.0041, 0.0042, 0.0043");
                }
            }
        }
    }
}
