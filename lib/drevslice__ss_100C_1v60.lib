/*
 * drevslice__ss_100C_1v60: Liberty of the drevslice library (feyn_1, tap_1).
 * Written by `python -m drevslice.char.characterise` on 2026-12-17 18:35 UTC (ngspice-45, Magic 8.3.629).
 * Do not edit: regenerate; gate 6 (drevslice.signoff.libcheck) compares this file
 * with a regenerated one and with an independent bench.
 *
 * Corner ss_100C_1v60: models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, 100 C, VDD 1.6 V.
 * Netlist: feyn_1 rebuilt from cells/feyn_1/generator.py and extracted flat by Magic
 * with coupling and ground capacitance (ext2spice cthresh 0); the kit's Magic tech
 * file gives one set of cell parasitics for every corner (the corner's RC set applies
 * to routed wiring).
 *
 * Input drive: ideal_ramp - every input (pass inputs B, B_N and gate
 * inputs A, A_N) is an ideal voltage ramp with the tabulated 20-80 % transition and no
 * source resistance; both rails of a pair switch together, complementary.  A real
 * driver's resistance adds to the pass path: these tables hold the cell alone.
 * Load: the tabulated capacitance on Q and on Q_N together.
 * Delay: 50 % of the related pin to 50 % of the output; transition 20-80 %.
 * Timing: per output and related pin, a positive_unate and a negative_unate group,
 * each under its own condition (when) on the other pair.
 * Pin capacitance: charge from the ideal source over a whole input change divided by
 * VDD, outputs unloaded, input transition 0.02 ns, both rails of
 * the pair switching; rise/fall_capacitance the larger over the two values of the other
 * pair; capacitance the larger of rise and fall.  A pass input also charges, through
 * its on transmission gate, whatever load sits on the output: not in this figure.
 * Leakage: power delivered by all sources (inputs, VPWR, VPB) at rest, per input code
 * (ngspice op); cell_leakage_power is the mean over the four codes.
 * Not written: internal power (the cell has no supply current; energy comes from the
 * input drivers, which Liberty's internal_power does not describe without an
 * unstated split).
 * Transient: fixed largest step 2 ps, one code every 4 ns; outputs settled within 1.27 mV of their levels before each change.
 */
library ("drevslice__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    date : "2026-12-17 18:35 UTC";
    comment : "python -m drevslice.char.characterise; ngspice-45; Magic 8.3.629; drive ideal_ramp";
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_max_capacitance : 0.05;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    lu_table_template ("drevslice_delay_4x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
        index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
    }

    /* Dual-rail R-CPL Feynman gate: four transmission gates, no device on VPWR or VGND. */
    /* Pass inputs B, B_N drive Q, Q_N through the transmission gates; A, A_N drive gates only. */
    /* Each timing group holds one condition (when): the value of the other pair. */
    /* Arcs from A_N and B_N are the same dual-rail events as those from A and B, */
    /* measured from the complementary rail's own 50 % crossing. */
    cell ("drevslice__feyn_1") {
        area : 13.1376;
        cell_leakage_power : 0.428515527;
        leakage_power () {
            when : "!A&!B";
            value : 0.427142832;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.429888243;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.427142878;
        }
        leakage_power () {
            when : "A&B";
            value : 0.429888153;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0041934;
            rise_capacitance : 0.0041934;
            fall_capacitance : 0.0041798;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.0048288;
            rise_capacitance : 0.0048180;
            fall_capacitance : 0.0048288;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0069736;
            rise_capacitance : 0.0069692;
            fall_capacitance : 0.0069736;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            capacitance : 0.0057009;
            rise_capacitance : 0.0056928;
            fall_capacitance : 0.0057009;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "A ^ B";
            max_transition : 1.5;
            max_capacitance : 0.05;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0314698, 0.0412013, 0.0808985, 0.2407699", \
                            "0.0555499, 0.0644980, 0.1016028, 0.2590588", \
                            "0.1244308, 0.1439676, 0.1871688, 0.3327852", \
                            "0.2349860, 0.2798234, 0.3935690, 0.5782403");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0628205, 0.0935797, 0.2186398, 0.7194985", \
                            "0.0732294, 0.1016333, 0.2207037, 0.7194940", \
                            "0.1154394, 0.1457537, 0.2582505, 0.7276720", \
                            "0.1993510, 0.2479581, 0.3838449, 0.8344737");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157589, 0.0191204, 0.0322149, 0.0846699", \
                            "0.0270427, 0.0331730, 0.0497385, 0.1019912", \
                            "0.0451078, 0.0578221, 0.0914063, 0.1632724", \
                            "0.0585123, 0.0838486, 0.1496060, 0.2860253");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105308, 0.0141816, 0.0312895, 0.1030079", \
                            "0.0187126, 0.0225982, 0.0355532, 0.1030132", \
                            "0.0399776, 0.0467220, 0.0659521, 0.1182358", \
                            "0.0871472, 0.0989090, 0.1313563, 0.2077690");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0315310, 0.0412632, 0.0809698, 0.2408560", \
                            "0.0556528, 0.0645729, 0.1016643, 0.2591324", \
                            "0.1246882, 0.1441755, 0.1872660, 0.3328461", \
                            "0.2353515, 0.2801639, 0.3938163, 0.5783301");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0628263, 0.0935856, 0.2186446, 0.7195017", \
                            "0.0732565, 0.1016409, 0.2207037, 0.7194986", \
                            "0.1156410, 0.1458830, 0.2582680, 0.7276699", \
                            "0.1995675, 0.2481838, 0.3840168, 0.8344840");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158539, 0.0192093, 0.0323086, 0.0847662", \
                            "0.0271588, 0.0332826, 0.0498317, 0.1020852", \
                            "0.0452480, 0.0579590, 0.0915280, 0.1633669", \
                            "0.0586731, 0.0840032, 0.1497490, 0.2861463");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105034, 0.0141688, 0.0312871, 0.1030091", \
                            "0.0186609, 0.0225530, 0.0355176, 0.1030134", \
                            "0.0398885, 0.0466413, 0.0658834, 0.1182017", \
                            "0.0870455, 0.0988077, 0.1312641, 0.2077019");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0315310, 0.0412632, 0.0809698, 0.2408560", \
                            "0.0556528, 0.0645729, 0.1016643, 0.2591324", \
                            "0.1246882, 0.1441755, 0.1872660, 0.3328461", \
                            "0.2353515, 0.2801639, 0.3938163, 0.5783301");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0628263, 0.0935856, 0.2186446, 0.7195017", \
                            "0.0732565, 0.1016409, 0.2207037, 0.7194986", \
                            "0.1156410, 0.1458830, 0.2582680, 0.7276699", \
                            "0.1995675, 0.2481838, 0.3840168, 0.8344840");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158539, 0.0192093, 0.0323086, 0.0847662", \
                            "0.0271588, 0.0332826, 0.0498317, 0.1020852", \
                            "0.0452480, 0.0579590, 0.0915280, 0.1633669", \
                            "0.0586731, 0.0840032, 0.1497490, 0.2861463");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105034, 0.0141688, 0.0312871, 0.1030091", \
                            "0.0186609, 0.0225530, 0.0355176, 0.1030134", \
                            "0.0398885, 0.0466413, 0.0658834, 0.1182017", \
                            "0.0870455, 0.0988077, 0.1312641, 0.2077019");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0314698, 0.0412013, 0.0808985, 0.2407699", \
                            "0.0555499, 0.0644980, 0.1016028, 0.2590588", \
                            "0.1244308, 0.1439676, 0.1871688, 0.3327852", \
                            "0.2349860, 0.2798234, 0.3935690, 0.5782403");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0628205, 0.0935797, 0.2186398, 0.7194985", \
                            "0.0732294, 0.1016333, 0.2207037, 0.7194940", \
                            "0.1154394, 0.1457537, 0.2582505, 0.7276720", \
                            "0.1993510, 0.2479581, 0.3838449, 0.8344737");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157589, 0.0191204, 0.0322149, 0.0846699", \
                            "0.0270427, 0.0331730, 0.0497385, 0.1019912", \
                            "0.0451078, 0.0578221, 0.0914063, 0.1632724", \
                            "0.0585123, 0.0838486, 0.1496060, 0.2860253");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105308, 0.0141816, 0.0312895, 0.1030079", \
                            "0.0187126, 0.0225982, 0.0355532, 0.1030132", \
                            "0.0399776, 0.0467220, 0.0659521, 0.1182358", \
                            "0.0871472, 0.0989090, 0.1313563, 0.2077690");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0231357, 0.0310492, 0.0677868, 0.2257535", \
                            "0.0359880, 0.0439242, 0.0718556, 0.2175553", \
                            "0.0570225, 0.0721106, 0.1152043, 0.2308621", \
                            "0.0736665, 0.0994893, 0.1772622, 0.3565060");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0718351, 0.1006344, 0.2210061, 0.7194989", \
                            "0.1087469, 0.1342155, 0.2443243, 0.7250397", \
                            "0.2546528, 0.2755396, 0.3708096, 0.8050956", \
                            "0.6586629, 0.6894066, 0.7846565, 1.1625706");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157447, 0.0189661, 0.0318286, 0.0841612", \
                            "0.0277754, 0.0335906, 0.0494515, 0.1006953", \
                            "0.0502676, 0.0617252, 0.0934195, 0.1622480", \
                            "0.0804112, 0.1021631, 0.1615964, 0.2913601");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116420, 0.0147818, 0.0312960, 0.1030100", \
                            "0.0313673, 0.0302972, 0.0378547, 0.1030113", \
                            "0.1576568, 0.1407766, 0.1049697, 0.1257287", \
                            "0.5533578, 0.5309802, 0.4534519, 0.3118311");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0233612, 0.0312485, 0.0679404, 0.2258751", \
                            "0.0364793, 0.0443368, 0.0721160, 0.2177143", \
                            "0.0578873, 0.0728385, 0.1156974, 0.2311406", \
                            "0.0748072, 0.1005802, 0.1780933, 0.3569806");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0720022, 0.1007622, 0.2210357, 0.7194952", \
                            "0.1090814, 0.1345175, 0.2445264, 0.7250759", \
                            "0.2551002, 0.2759597, 0.3711826, 0.8053177", \
                            "0.6592036, 0.6899289, 0.7850931, 1.1629435");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158448, 0.0190559, 0.0319285, 0.0842664", \
                            "0.0279134, 0.0337113, 0.0495456, 0.1007964", \
                            "0.0505011, 0.0619191, 0.0935563, 0.1623425", \
                            "0.0808733, 0.1025284, 0.1618200, 0.2914934");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115515, 0.0147283, 0.0312945, 0.1030088", \
                            "0.0309862, 0.0300821, 0.0377834, 0.1030101", \
                            "0.1570543, 0.1401198, 0.1045706, 0.1256564", \
                            "0.5528222, 0.5304335, 0.4528415, 0.3114855");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0233612, 0.0312485, 0.0679404, 0.2258751", \
                            "0.0364793, 0.0443368, 0.0721160, 0.2177143", \
                            "0.0578873, 0.0728385, 0.1156974, 0.2311406", \
                            "0.0748072, 0.1005802, 0.1780933, 0.3569806");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0720022, 0.1007622, 0.2210357, 0.7194952", \
                            "0.1090814, 0.1345175, 0.2445264, 0.7250759", \
                            "0.2551002, 0.2759597, 0.3711826, 0.8053177", \
                            "0.6592036, 0.6899289, 0.7850931, 1.1629435");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158448, 0.0190559, 0.0319285, 0.0842664", \
                            "0.0279134, 0.0337113, 0.0495456, 0.1007964", \
                            "0.0505011, 0.0619191, 0.0935563, 0.1623425", \
                            "0.0808733, 0.1025284, 0.1618200, 0.2914934");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115515, 0.0147283, 0.0312945, 0.1030088", \
                            "0.0309862, 0.0300821, 0.0377834, 0.1030101", \
                            "0.1570543, 0.1401198, 0.1045706, 0.1256564", \
                            "0.5528222, 0.5304335, 0.4528415, 0.3114855");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0231357, 0.0310492, 0.0677868, 0.2257535", \
                            "0.0359880, 0.0439242, 0.0718556, 0.2175553", \
                            "0.0570225, 0.0721106, 0.1152043, 0.2308621", \
                            "0.0736665, 0.0994893, 0.1772622, 0.3565060");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0718351, 0.1006344, 0.2210061, 0.7194989", \
                            "0.1087469, 0.1342155, 0.2443243, 0.7250397", \
                            "0.2546528, 0.2755396, 0.3708096, 0.8050956", \
                            "0.6586629, 0.6894066, 0.7846565, 1.1625706");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157447, 0.0189661, 0.0318286, 0.0841612", \
                            "0.0277754, 0.0335906, 0.0494515, 0.1006953", \
                            "0.0502676, 0.0617252, 0.0934195, 0.1622480", \
                            "0.0804112, 0.1021631, 0.1615964, 0.2913601");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116420, 0.0147818, 0.0312960, 0.1030100", \
                            "0.0313673, 0.0302972, 0.0378547, 0.1030113", \
                            "0.1576568, 0.1407766, 0.1049697, 0.1257287", \
                            "0.5533578, 0.5309802, 0.4534519, 0.3118311");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "!(A ^ B)";
            max_transition : 1.5;
            max_capacitance : 0.05;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0314364, 0.0411669, 0.0808621, 0.2407309", \
                            "0.0555077, 0.0644621, 0.1015678, 0.2590211", \
                            "0.1243256, 0.1438890, 0.1871298, 0.3327515", \
                            "0.2347922, 0.2796621, 0.3934711, 0.5782018");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0627488, 0.0935058, 0.2185645, 0.7194236", \
                            "0.0731563, 0.1015628, 0.2206311, 0.7194188", \
                            "0.1153267, 0.1456582, 0.2581815, 0.7276002", \
                            "0.1991743, 0.2478111, 0.3837395, 0.8344055");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157340, 0.0190976, 0.0321912, 0.0846458", \
                            "0.0270060, 0.0331412, 0.0497149, 0.1019675", \
                            "0.0450475, 0.0577707, 0.0913694, 0.1632488", \
                            "0.0584115, 0.0837662, 0.1495496, 0.2859896");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105309, 0.0141755, 0.0312786, 0.1029957", \
                            "0.0187096, 0.0225963, 0.0355504, 0.1030013", \
                            "0.0399753, 0.0467204, 0.0659538, 0.1182325", \
                            "0.0871302, 0.0988998, 0.1313548, 0.2077704");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0315172, 0.0412489, 0.0809564, 0.2408448", \
                            "0.0556481, 0.0645637, 0.1016506, 0.2591195", \
                            "0.1246755, 0.1441718, 0.1872612, 0.3328326", \
                            "0.2352863, 0.2801235, 0.3938079, 0.5783242");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0627456, 0.0935037, 0.2185609, 0.7194179", \
                            "0.0731855, 0.1015644, 0.2206216, 0.7194148", \
                            "0.1155963, 0.1458280, 0.2581961, 0.7275876", \
                            "0.1994662, 0.2481112, 0.3839677, 0.8344111");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158590, 0.0192146, 0.0323148, 0.0847724", \
                            "0.0271602, 0.0332867, 0.0498383, 0.1020909", \
                            "0.0452339, 0.0579527, 0.0915306, 0.1633686", \
                            "0.0586260, 0.0839722, 0.1497400, 0.2861200");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104900, 0.0141560, 0.0312759, 0.1029980", \
                            "0.0186411, 0.0225361, 0.0355033, 0.1030024", \
                            "0.0398557, 0.0466123, 0.0658617, 0.1181903", \
                            "0.0869948, 0.0987644, 0.1312315, 0.2077140");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0315172, 0.0412489, 0.0809564, 0.2408448", \
                            "0.0556481, 0.0645637, 0.1016506, 0.2591195", \
                            "0.1246755, 0.1441718, 0.1872612, 0.3328326", \
                            "0.2352863, 0.2801235, 0.3938079, 0.5783242");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0627456, 0.0935037, 0.2185609, 0.7194179", \
                            "0.0731855, 0.1015644, 0.2206216, 0.7194148", \
                            "0.1155963, 0.1458280, 0.2581961, 0.7275876", \
                            "0.1994662, 0.2481112, 0.3839677, 0.8344111");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158590, 0.0192146, 0.0323148, 0.0847724", \
                            "0.0271602, 0.0332867, 0.0498383, 0.1020909", \
                            "0.0452339, 0.0579527, 0.0915306, 0.1633686", \
                            "0.0586260, 0.0839722, 0.1497400, 0.2861200");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104900, 0.0141560, 0.0312759, 0.1029980", \
                            "0.0186411, 0.0225361, 0.0355033, 0.1030024", \
                            "0.0398557, 0.0466123, 0.0658617, 0.1181903", \
                            "0.0869948, 0.0987644, 0.1312315, 0.2077140");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0314364, 0.0411669, 0.0808621, 0.2407309", \
                            "0.0555077, 0.0644621, 0.1015678, 0.2590211", \
                            "0.1243256, 0.1438890, 0.1871298, 0.3327515", \
                            "0.2347922, 0.2796621, 0.3934711, 0.5782018");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0627488, 0.0935058, 0.2185645, 0.7194236", \
                            "0.0731563, 0.1015628, 0.2206311, 0.7194188", \
                            "0.1153267, 0.1456582, 0.2581815, 0.7276002", \
                            "0.1991743, 0.2478111, 0.3837395, 0.8344055");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157340, 0.0190976, 0.0321912, 0.0846458", \
                            "0.0270060, 0.0331412, 0.0497149, 0.1019675", \
                            "0.0450475, 0.0577707, 0.0913694, 0.1632488", \
                            "0.0584115, 0.0837662, 0.1495496, 0.2859896");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0105309, 0.0141755, 0.0312786, 0.1029957", \
                            "0.0187096, 0.0225963, 0.0355504, 0.1030013", \
                            "0.0399753, 0.0467204, 0.0659538, 0.1182325", \
                            "0.0871302, 0.0988998, 0.1313548, 0.2077704");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0231166, 0.0310277, 0.0677625, 0.2257287", \
                            "0.0359654, 0.0439055, 0.0718359, 0.2175307", \
                            "0.0569799, 0.0720752, 0.1151813, 0.2308421", \
                            "0.0735963, 0.0994280, 0.1772215, 0.3564842");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0717629, 0.1005595, 0.2209281, 0.7194193", \
                            "0.1086842, 0.1341494, 0.2442516, 0.7249619", \
                            "0.2545961, 0.2754829, 0.3707444, 0.8050217", \
                            "0.6585811, 0.6893327, 0.7846059, 1.1625062");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157363, 0.0189589, 0.0318210, 0.0841536", \
                            "0.0277584, 0.0335773, 0.0494434, 0.1006871", \
                            "0.0502345, 0.0616991, 0.0934038, 0.1622407", \
                            "0.0803492, 0.1021133, 0.1615660, 0.2913448");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116363, 0.0147728, 0.0312847, 0.1029988", \
                            "0.0313743, 0.0302967, 0.0378471, 0.1030001", \
                            "0.1577055, 0.1408172, 0.1049784, 0.1257214", \
                            "0.5534163, 0.5310354, 0.4534956, 0.3118353");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0233424, 0.0312271, 0.0679161, 0.2258504", \
                            "0.0364579, 0.0443182, 0.0720963, 0.2176897", \
                            "0.0578446, 0.0728040, 0.1156744, 0.2311206", \
                            "0.0747373, 0.1005193, 0.1780525, 0.3569588");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0719304, 0.1006876, 0.2209570, 0.7194156", \
                            "0.1090193, 0.1344518, 0.2444539, 0.7249981", \
                            "0.2550437, 0.2759018, 0.3711171, 0.8052436", \
                            "0.6591217, 0.6898551, 0.7850427, 1.1628794");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158364, 0.0190487, 0.0319210, 0.0842728", \
                            "0.0278963, 0.0336979, 0.0495375, 0.1008021", \
                            "0.0504692, 0.0618930, 0.0935406, 0.1623505", \
                            "0.0808115, 0.1024795, 0.1617896, 0.2915355");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115459, 0.0147194, 0.0312834, 0.1029974", \
                            "0.0309935, 0.0300817, 0.0377759, 0.1029987", \
                            "0.1571034, 0.1401604, 0.1045787, 0.1256286", \
                            "0.5528807, 0.5304888, 0.4528853, 0.3112174");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0233424, 0.0312271, 0.0679161, 0.2258504", \
                            "0.0364579, 0.0443182, 0.0720963, 0.2176897", \
                            "0.0578446, 0.0728040, 0.1156744, 0.2311206", \
                            "0.0747373, 0.1005193, 0.1780525, 0.3569588");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0719304, 0.1006876, 0.2209570, 0.7194156", \
                            "0.1090193, 0.1344518, 0.2444539, 0.7249981", \
                            "0.2550437, 0.2759018, 0.3711171, 0.8052436", \
                            "0.6591217, 0.6898551, 0.7850427, 1.1628794");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0158364, 0.0190487, 0.0319210, 0.0842728", \
                            "0.0278963, 0.0336979, 0.0495375, 0.1008021", \
                            "0.0504692, 0.0618930, 0.0935406, 0.1623505", \
                            "0.0808115, 0.1024795, 0.1617896, 0.2915355");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115459, 0.0147194, 0.0312834, 0.1029974", \
                            "0.0309935, 0.0300817, 0.0377759, 0.1029987", \
                            "0.1571034, 0.1401604, 0.1045787, 0.1256286", \
                            "0.5528807, 0.5304888, 0.4528853, 0.3112174");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0231166, 0.0310277, 0.0677625, 0.2257287", \
                            "0.0359654, 0.0439055, 0.0718359, 0.2175307", \
                            "0.0569799, 0.0720752, 0.1151813, 0.2308421", \
                            "0.0735963, 0.0994280, 0.1772215, 0.3564842");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0717629, 0.1005595, 0.2209281, 0.7194193", \
                            "0.1086842, 0.1341494, 0.2442516, 0.7249619", \
                            "0.2545961, 0.2754829, 0.3707444, 0.8050217", \
                            "0.6585811, 0.6893327, 0.7846059, 1.1625062");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0157363, 0.0189589, 0.0318210, 0.0841536", \
                            "0.0277584, 0.0335773, 0.0494434, 0.1006871", \
                            "0.0502345, 0.0616991, 0.0934038, 0.1622407", \
                            "0.0803492, 0.1021133, 0.1615660, 0.2913448");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116363, 0.0147728, 0.0312847, 0.1029988", \
                            "0.0313743, 0.0302967, 0.0378471, 0.1030001", \
                            "0.1577055, 0.1408172, 0.1049784, 0.1257214", \
                            "0.5534163, 0.5310354, 0.4534956, 0.3118353");
                }
            }
        }
    }

    /* Well and substrate tap: VPB tied to VPWR and VNB to VGND inside the cell; */
    /* no signal pin, no timing, no leakage figure (no device in its extraction). */
    cell ("drevslice__tap_1") {
        area : 1.8768;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
