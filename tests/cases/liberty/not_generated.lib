library ("opvert_lpflow_clkinvkapwr_2_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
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
    nom_voltage : 1.8;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1("0.02, 1");
        index_2("0, 0.5, 1");
        values("0, 0.01666666667, 0.03333333333", \
            "0, 0.8333333333, 1.666666667");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        area : 3.75;
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        always_on : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            value : 0.004;
            when : "A";
        }
        leakage_power () {
            value : 0.006;
            when : "!A";
        }
        cell_leakage_power : 0.005;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00435;
            rise_capacitance : 0.0045;
            fall_capacitance : 0.0042;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.1;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.02, 1");
                    index_2("0.001, 0.1");
                    values("0.04, 0.3", \
                        "0.07, 0.35");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.02, 1");
                    index_2("0.001, 0.1");
                    values("0.03, 0.5", \
                        "0.2, 0.55");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.02, 1");
                    index_2("0.001, 0.1");
                    values("0.05, 0.2", \
                        "0.08, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.02, 1");
                    index_2("0.001, 0.1");
                    values("0.02, 0.3", \
                        "0.15, 0.32");
                }
            }
        }
    }
}
