/* Small header in the style of the sky130_fd_sc_hd Liberty files. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    /* Wire load tables
       span more than one line. */
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      fanout_length( 1, 23.2746);
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.009600000;
        pin ("Z") {
            direction : "output";
        }
    }
}
