/*
 * drevslice__tt_025C_1v80: Liberty of the drevslice library (feyn_1, tap_1).
 * Written by `python -m drevslice.char.characterise` on 2026-12-17 18:35 UTC (ngspice-45, Magic 8.3.629).
 * Do not edit: regenerate; gate 6 (drevslice.signoff.libcheck) compares this file
 * with a regenerated one and with an independent bench.
 *
 * Corner tt_025C_1v80: models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, VDD 1.8 V.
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
 * Transient: fixed largest step 2 ps, one code every 4 ns; outputs settled within 0.0889 mV of their levels before each change.
 */
library ("drevslice__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.072671212;
        leakage_power () {
            when : "!A&!B";
            value : 0.072670420;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.072672100;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.072670347;
        }
        leakage_power () {
            when : "A&B";
            value : 0.072671981;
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
            capacitance : 0.0042911;
            rise_capacitance : 0.0042911;
            fall_capacitance : 0.0042773;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.0049264;
            rise_capacitance : 0.0049156;
            fall_capacitance : 0.0049264;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0065802;
            rise_capacitance : 0.0065755;
            fall_capacitance : 0.0065802;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            capacitance : 0.0054201;
            rise_capacitance : 0.0054116;
            fall_capacitance : 0.0054201;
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
                    values ("0.0216321, 0.0268115, 0.0488569, 0.1397905", \
                            "0.0459219, 0.0511472, 0.0701447, 0.1572090", \
                            "0.1004413, 0.1185114, 0.1566808, 0.2324024", \
                            "0.1917337, 0.2272869, 0.3242816, 0.4825999");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0424153, 0.0624840, 0.1458773, 0.4847907", \
                            "0.0570800, 0.0758469, 0.1528696, 0.4847965", \
                            "0.0977472, 0.1233933, 0.2052439, 0.5097364", \
                            "0.1619106, 0.2068980, 0.3320295, 0.6600580");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115596, 0.0145238, 0.0235415, 0.0589698", \
                            "0.0173272, 0.0228401, 0.0376848, 0.0745876", \
                            "0.0204333, 0.0314375, 0.0606929, 0.1242008", \
                            "0.0003456, 0.0213417, 0.0765068, 0.1938503");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087307, 0.0107576, 0.0210083, 0.0685830", \
                            "0.0156677, 0.0191662, 0.0289508, 0.0692675", \
                            "0.0336036, 0.0396440, 0.0567203, 0.0970564", \
                            "0.0729402, 0.0833885, 0.1122217, 0.1797588");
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
                    values ("0.0216746, 0.0268530, 0.0489010, 0.1398454", \
                            "0.0460153, 0.0512133, 0.0701869, 0.1572544", \
                            "0.1006393, 0.1186816, 0.1567696, 0.2324445", \
                            "0.1919534, 0.2275089, 0.3244729, 0.4826814");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0424249, 0.0624904, 0.1458823, 0.4847946", \
                            "0.0571401, 0.0758701, 0.1528737, 0.4848016", \
                            "0.0979506, 0.1235761, 0.2052921, 0.5097392", \
                            "0.1620885, 0.2070890, 0.3322326, 0.6600943");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116324, 0.0145887, 0.0236044, 0.0590354", \
                            "0.0174117, 0.0229206, 0.0377564, 0.0746513", \
                            "0.0205231, 0.0315283, 0.0607795, 0.1242736", \
                            "0.0004420, 0.0214359, 0.0765989, 0.1939374");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087088, 0.0107341, 0.0209983, 0.0685821", \
                            "0.0156302, 0.0191258, 0.0289213, 0.0692610", \
                            "0.0335544, 0.0395975, 0.0566784, 0.0970281", \
                            "0.0728893, 0.0833353, 0.1121670, 0.1797138");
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
                    values ("0.0216746, 0.0268530, 0.0489010, 0.1398454", \
                            "0.0460153, 0.0512133, 0.0701869, 0.1572544", \
                            "0.1006393, 0.1186816, 0.1567696, 0.2324445", \
                            "0.1919534, 0.2275089, 0.3244729, 0.4826814");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0424249, 0.0624904, 0.1458823, 0.4847946", \
                            "0.0571401, 0.0758701, 0.1528737, 0.4848016", \
                            "0.0979506, 0.1235761, 0.2052921, 0.5097392", \
                            "0.1620885, 0.2070890, 0.3322326, 0.6600943");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116324, 0.0145887, 0.0236044, 0.0590354", \
                            "0.0174117, 0.0229206, 0.0377564, 0.0746513", \
                            "0.0205231, 0.0315283, 0.0607795, 0.1242736", \
                            "0.0004420, 0.0214359, 0.0765989, 0.1939374");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087088, 0.0107341, 0.0209983, 0.0685821", \
                            "0.0156302, 0.0191258, 0.0289213, 0.0692610", \
                            "0.0335544, 0.0395975, 0.0566784, 0.0970281", \
                            "0.0728893, 0.0833353, 0.1121670, 0.1797138");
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
                    values ("0.0216321, 0.0268115, 0.0488569, 0.1397905", \
                            "0.0459219, 0.0511472, 0.0701447, 0.1572090", \
                            "0.1004413, 0.1185114, 0.1566808, 0.2324024", \
                            "0.1917337, 0.2272869, 0.3242816, 0.4825999");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0424153, 0.0624840, 0.1458773, 0.4847907", \
                            "0.0570800, 0.0758469, 0.1528696, 0.4847965", \
                            "0.0977472, 0.1233933, 0.2052439, 0.5097364", \
                            "0.1619106, 0.2068980, 0.3320295, 0.6600580");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115596, 0.0145238, 0.0235415, 0.0589698", \
                            "0.0173272, 0.0228401, 0.0376848, 0.0745876", \
                            "0.0204333, 0.0314375, 0.0606929, 0.1242008", \
                            "0.0003456, 0.0213417, 0.0765068, 0.1938503");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087307, 0.0107576, 0.0210083, 0.0685830", \
                            "0.0156677, 0.0191662, 0.0289508, 0.0692675", \
                            "0.0336036, 0.0396440, 0.0567203, 0.0970564", \
                            "0.0729402, 0.0833885, 0.1122217, 0.1797588");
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
                    values ("0.0144437, 0.0183563, 0.0369107, 0.1254565", \
                            "0.0197085, 0.0258760, 0.0447568, 0.1190016", \
                            "0.0233528, 0.0326701, 0.0636801, 0.1446514", \
                            "0.0249581, 0.0352190, 0.0747850, 0.2006849");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0523376, 0.0708813, 0.1504549, 0.4847996", \
                            "0.0916092, 0.1079047, 0.1786936, 0.4966364", \
                            "0.2376549, 0.2538540, 0.3135211, 0.5933625", \
                            "0.6364657, 0.6581204, 0.7331517, 0.9751885");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118156, 0.0146542, 0.0234214, 0.0586988", \
                            "0.0189933, 0.0241308, 0.0382950, 0.0740753", \
                            "0.0292222, 0.0385789, 0.0655303, 0.1262341", \
                            "0.0363223, 0.0517176, 0.0980387, 0.2074831");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104309, 0.0117080, 0.0212008, 0.0685843", \
                            "0.0348420, 0.0308424, 0.0325566, 0.0695846", \
                            "0.1695974, 0.1554167, 0.1132554, 0.1087690", \
                            "0.5679479, 0.5511948, 0.4901581, 0.3287244");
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
                    values ("0.0146663, 0.0185155, 0.0370208, 0.1255382", \
                            "0.0200577, 0.0261816, 0.0449704, 0.1191170", \
                            "0.0237272, 0.0330575, 0.0640193, 0.1448663", \
                            "0.0252639, 0.0355415, 0.0751616, 0.2010132");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0524861, 0.0710034, 0.1505121, 0.4847931", \
                            "0.0918663, 0.1081457, 0.1788670, 0.4966961", \
                            "0.2379960, 0.2541713, 0.3138019, 0.5935499", \
                            "0.6368291, 0.6584854, 0.7334868, 0.9754716");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118914, 0.0147178, 0.0234840, 0.0587663", \
                            "0.0190908, 0.0242211, 0.0383654, 0.0741397", \
                            "0.0293826, 0.0387137, 0.0656295, 0.1263053", \
                            "0.0365817, 0.0519428, 0.0981930, 0.2075797");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0103320, 0.0116539, 0.0211842, 0.0685838", \
                            "0.0344337, 0.0306444, 0.0324904, 0.0695721", \
                            "0.1692119, 0.1550039, 0.1128837, 0.1086979", \
                            "0.5675890, 0.5508315, 0.4897662, 0.3284007");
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
                    values ("0.0146663, 0.0185155, 0.0370208, 0.1255382", \
                            "0.0200577, 0.0261816, 0.0449704, 0.1191170", \
                            "0.0237272, 0.0330575, 0.0640193, 0.1448663", \
                            "0.0252639, 0.0355415, 0.0751616, 0.2010132");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0524861, 0.0710034, 0.1505121, 0.4847931", \
                            "0.0918663, 0.1081457, 0.1788670, 0.4966961", \
                            "0.2379960, 0.2541713, 0.3138019, 0.5935499", \
                            "0.6368291, 0.6584854, 0.7334868, 0.9754716");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118914, 0.0147178, 0.0234840, 0.0587663", \
                            "0.0190908, 0.0242211, 0.0383654, 0.0741397", \
                            "0.0293826, 0.0387137, 0.0656295, 0.1263053", \
                            "0.0365817, 0.0519428, 0.0981930, 0.2075797");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0103320, 0.0116539, 0.0211842, 0.0685838", \
                            "0.0344337, 0.0306444, 0.0324904, 0.0695721", \
                            "0.1692119, 0.1550039, 0.1128837, 0.1086979", \
                            "0.5675890, 0.5508315, 0.4897662, 0.3284007");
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
                    values ("0.0144437, 0.0183563, 0.0369107, 0.1254565", \
                            "0.0197085, 0.0258760, 0.0447568, 0.1190016", \
                            "0.0233528, 0.0326701, 0.0636801, 0.1446514", \
                            "0.0249581, 0.0352190, 0.0747850, 0.2006849");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0523376, 0.0708813, 0.1504549, 0.4847996", \
                            "0.0916092, 0.1079047, 0.1786936, 0.4966364", \
                            "0.2376549, 0.2538540, 0.3135211, 0.5933625", \
                            "0.6364657, 0.6581204, 0.7331517, 0.9751885");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118156, 0.0146542, 0.0234214, 0.0586988", \
                            "0.0189933, 0.0241308, 0.0382950, 0.0740753", \
                            "0.0292222, 0.0385789, 0.0655303, 0.1262341", \
                            "0.0363223, 0.0517176, 0.0980387, 0.2074831");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104309, 0.0117080, 0.0212008, 0.0685843", \
                            "0.0348420, 0.0308424, 0.0325566, 0.0695846", \
                            "0.1695974, 0.1554167, 0.1132554, 0.1087690", \
                            "0.5679479, 0.5511948, 0.4901581, 0.3287244");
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
                    values ("0.0216141, 0.0267918, 0.0488359, 0.1397675", \
                            "0.0458872, 0.0511225, 0.0701243, 0.1571867", \
                            "0.1003512, 0.1184413, 0.1566496, 0.2323832", \
                            "0.1915935, 0.2271649, 0.3241983, 0.4825708");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0423682, 0.0624367, 0.1458286, 0.4847420", \
                            "0.0570246, 0.0758001, 0.1528237, 0.4847477", \
                            "0.0976376, 0.1233052, 0.2051923, 0.5096915", \
                            "0.1617505, 0.2067637, 0.3319304, 0.6600092");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115393, 0.0145070, 0.0235259, 0.0589537", \
                            "0.0172975, 0.0228149, 0.0376657, 0.0745719", \
                            "0.0203868, 0.0313979, 0.0606641, 0.1241816", \
                            "0.0002678, 0.0212793, 0.0764641, 0.1938223");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087287, 0.0107566, 0.0210027, 0.0685752", \
                            "0.0156647, 0.0191655, 0.0289507, 0.0692609", \
                            "0.0335944, 0.0396373, 0.0567183, 0.0970561", \
                            "0.0729178, 0.0833735, 0.1122161, 0.1797579");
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
                    values ("0.0216698, 0.0268470, 0.0488944, 0.1398402", \
                            "0.0460166, 0.0512144, 0.0701819, 0.1572480", \
                            "0.1006224, 0.1186749, 0.1567714, 0.2324395", \
                            "0.1918924, 0.2274675, 0.3244614, 0.4826834");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0423701, 0.0624333, 0.1458239, 0.4847358", \
                            "0.0570992, 0.0758225, 0.1528183, 0.4847431", \
                            "0.0979116, 0.1235491, 0.2052489, 0.5096842", \
                            "0.1619908, 0.2070184, 0.3322028, 0.6600496");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116349, 0.0145920, 0.0236082, 0.0590395", \
                            "0.0174093, 0.0229213, 0.0377602, 0.0746558", \
                            "0.0205060, 0.0315183, 0.0607787, 0.1242769", \
                            "0.0003967, 0.0214044, 0.0765864, 0.1939362");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0086991, 0.0107247, 0.0209898, 0.0685749", \
                            "0.0156147, 0.0191113, 0.0289115, 0.0692529", \
                            "0.0335288, 0.0395751, 0.0566618, 0.0970179", \
                            "0.0728508, 0.0833030, 0.1121429, 0.1796993");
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
                    values ("0.0216698, 0.0268470, 0.0488944, 0.1398402", \
                            "0.0460166, 0.0512144, 0.0701819, 0.1572480", \
                            "0.1006224, 0.1186749, 0.1567714, 0.2324395", \
                            "0.1918924, 0.2274675, 0.3244614, 0.4826834");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0423701, 0.0624333, 0.1458239, 0.4847358", \
                            "0.0570992, 0.0758225, 0.1528183, 0.4847431", \
                            "0.0979116, 0.1235491, 0.2052489, 0.5096842", \
                            "0.1619908, 0.2070184, 0.3322028, 0.6600496");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0116349, 0.0145920, 0.0236082, 0.0590395", \
                            "0.0174093, 0.0229213, 0.0377602, 0.0746558", \
                            "0.0205060, 0.0315183, 0.0607787, 0.1242769", \
                            "0.0003967, 0.0214044, 0.0765864, 0.1939362");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0086991, 0.0107247, 0.0209898, 0.0685749", \
                            "0.0156147, 0.0191113, 0.0289115, 0.0692529", \
                            "0.0335288, 0.0395751, 0.0566618, 0.0970179", \
                            "0.0728508, 0.0833030, 0.1121429, 0.1796993");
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
                    values ("0.0216141, 0.0267918, 0.0488359, 0.1397675", \
                            "0.0458872, 0.0511225, 0.0701243, 0.1571867", \
                            "0.1003512, 0.1184413, 0.1566496, 0.2323832", \
                            "0.1915935, 0.2271649, 0.3241983, 0.4825708");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0423682, 0.0624367, 0.1458286, 0.4847420", \
                            "0.0570246, 0.0758001, 0.1528237, 0.4847477", \
                            "0.0976376, 0.1233052, 0.2051923, 0.5096915", \
                            "0.1617505, 0.2067637, 0.3319304, 0.6600092");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0115393, 0.0145070, 0.0235259, 0.0589537", \
                            "0.0172975, 0.0228149, 0.0376657, 0.0745719", \
                            "0.0203868, 0.0313979, 0.0606641, 0.1241816", \
                            "0.0002678, 0.0212793, 0.0764641, 0.1938223");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0087287, 0.0107566, 0.0210027, 0.0685752", \
                            "0.0156647, 0.0191655, 0.0289507, 0.0692609", \
                            "0.0335944, 0.0396373, 0.0567183, 0.0970561", \
                            "0.0729178, 0.0833735, 0.1122161, 0.1797579");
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
                    values ("0.0144330, 0.0183460, 0.0368977, 0.1254427", \
                            "0.0196914, 0.0258614, 0.0447465, 0.1189883", \
                            "0.0233283, 0.0326471, 0.0636629, 0.1446405", \
                            "0.0249316, 0.0351932, 0.0747607, 0.2006684");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0522913, 0.0708324, 0.1504024, 0.4847457", \
                            "0.0915699, 0.1078626, 0.1786467, 0.4965843", \
                            "0.2376077, 0.2538145, 0.3134789, 0.5933139", \
                            "0.6364107, 0.6580661, 0.7331102, 0.9751472");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118077, 0.0146486, 0.0234167, 0.0586939", \
                            "0.0189789, 0.0241187, 0.0382875, 0.0740698", \
                            "0.0291961, 0.0385574, 0.0655165, 0.1262274", \
                            "0.0362804, 0.0516812, 0.0980140, 0.2074698");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104304, 0.0117055, 0.0211941, 0.0685767", \
                            "0.0348610, 0.0308475, 0.0325529, 0.0695777", \
                            "0.1696372, 0.1554527, 0.1132726, 0.1087666", \
                            "0.5679911, 0.5512367, 0.4901939, 0.3287363");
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
                    values ("0.0146556, 0.0185053, 0.0370078, 0.1255244", \
                            "0.0200406, 0.0261670, 0.0449601, 0.1191036", \
                            "0.0237027, 0.0330346, 0.0640020, 0.1448555", \
                            "0.0252375, 0.0355157, 0.0751373, 0.2009966");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0524401, 0.0709547, 0.1504596, 0.4847393", \
                            "0.0918274, 0.1081038, 0.1788202, 0.4966441", \
                            "0.2379489, 0.2541320, 0.3137598, 0.5935013", \
                            "0.6367741, 0.6584312, 0.7334453, 0.9754305");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118835, 0.0147122, 0.0234792, 0.0587617", \
                            "0.0190763, 0.0242090, 0.0383584, 0.0741344", \
                            "0.0293566, 0.0386922, 0.0656157, 0.1262990", \
                            "0.0365396, 0.0519065, 0.0981684, 0.2075688");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0103315, 0.0116484, 0.0211776, 0.0685762", \
                            "0.0344528, 0.0306468, 0.0324868, 0.0695651", \
                            "0.1692518, 0.1550399, 0.1129009, 0.1086947", \
                            "0.5676322, 0.5508734, 0.4898020, 0.3283965");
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
                    values ("0.0146556, 0.0185053, 0.0370078, 0.1255244", \
                            "0.0200406, 0.0261670, 0.0449601, 0.1191036", \
                            "0.0237027, 0.0330346, 0.0640020, 0.1448555", \
                            "0.0252375, 0.0355157, 0.0751373, 0.2009966");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0524401, 0.0709547, 0.1504596, 0.4847393", \
                            "0.0918274, 0.1081038, 0.1788202, 0.4966441", \
                            "0.2379489, 0.2541320, 0.3137598, 0.5935013", \
                            "0.6367741, 0.6584312, 0.7334453, 0.9754305");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118835, 0.0147122, 0.0234792, 0.0587617", \
                            "0.0190763, 0.0242090, 0.0383584, 0.0741344", \
                            "0.0293566, 0.0386922, 0.0656157, 0.1262990", \
                            "0.0365396, 0.0519065, 0.0981684, 0.2075688");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0103315, 0.0116484, 0.0211776, 0.0685762", \
                            "0.0344528, 0.0306468, 0.0324868, 0.0695651", \
                            "0.1692518, 0.1550399, 0.1129009, 0.1086947", \
                            "0.5676322, 0.5508734, 0.4898020, 0.3283965");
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
                    values ("0.0144330, 0.0183460, 0.0368977, 0.1254427", \
                            "0.0196914, 0.0258614, 0.0447465, 0.1189883", \
                            "0.0233283, 0.0326471, 0.0636629, 0.1446405", \
                            "0.0249316, 0.0351932, 0.0747607, 0.2006684");
                }
                rise_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0522913, 0.0708324, 0.1504024, 0.4847457", \
                            "0.0915699, 0.1078626, 0.1786467, 0.4965843", \
                            "0.2376077, 0.2538145, 0.3134789, 0.5933139", \
                            "0.6364107, 0.6580661, 0.7331102, 0.9751472");
                }
                cell_fall ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0118077, 0.0146486, 0.0234167, 0.0586939", \
                            "0.0189789, 0.0241187, 0.0382875, 0.0740698", \
                            "0.0291961, 0.0385574, 0.0655165, 0.1262274", \
                            "0.0362804, 0.0516812, 0.0980140, 0.2074698");
                }
                fall_transition ("drevslice_delay_4x4") {
                    index_1 ("0.0200000, 0.0600000, 0.2000000, 0.6000000");
                    index_2 ("0.0005000, 0.0020000, 0.0080000, 0.0320000");
                    values ("0.0104304, 0.0117055, 0.0211941, 0.0685767", \
                            "0.0348610, 0.0308475, 0.0325529, 0.0695777", \
                            "0.1696372, 0.1554527, 0.1132726, 0.1087666", \
                            "0.5679911, 0.5512367, 0.4901939, 0.3287363");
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
