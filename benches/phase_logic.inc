* Phase logic in Icarus through d_cosim

* bridges and the logic model
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model phase_model d_cosim simulation="ivlng" sim_args=["snotrack_phase_probe"]
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.subckt phase_logic clk rst_n enable average2 average1 average0
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap0_5 tap0_6 tap0_7 tap0_8 tap0_9
+ tap0_10 tap0_11 tap0_12 tap0_13 tap0_14 tap0_15 tap0_16 tap0_17 tap0_18 tap0_19
+ tap0_20 tap0_21 tap0_22 tap0_23 tap0_24 tap0_25 tap0_26 tap0_27 tap0_28 tap0_29
+ tap0_30 tap0_31 tap0_32 tap0_33 tap0_34 tap0_35 tap0_36 tap0_37 tap0_38 tap0_39
+ tap0_40 tap0_41 tap0_42 tap0_43 tap0_44 tap0_45 tap0_46 tap0_47 tap0_48 tap0_49
+ tap0_50 tap0_51 tap0_52 tap0_53 tap0_54 tap0_55 tap0_56 tap0_57 tap0_58 tap0_59
+ tap0_60 tap0_61 tap0_62 tap0_63 tap0_64 tap0_65 tap0_66 tap0_67 tap0_68 tap0_69
+ tap0_70 tap0_71 tap0_72 tap0_73 tap0_74 tap0_75 tap0_76 tap0_77 tap0_78 tap0_79
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9
+ tap1_10 tap1_11 tap1_12 tap1_13 tap1_14 tap1_15 tap1_16 tap1_17 tap1_18 tap1_19
+ tap1_20 tap1_21 tap1_22 tap1_23 tap1_24 tap1_25 tap1_26 tap1_27 tap1_28 tap1_29
+ tap1_30 tap1_31 tap1_32 tap1_33 tap1_34 tap1_35 tap1_36 tap1_37 tap1_38 tap1_39
+ tap1_40 tap1_41 tap1_42 tap1_43 tap1_44 tap1_45 tap1_46 tap1_47 tap1_48 tap1_49
+ tap1_50 tap1_51 tap1_52 tap1_53 tap1_54 tap1_55 tap1_56 tap1_57 tap1_58 tap1_59
+ tap1_60 tap1_61 tap1_62 tap1_63 tap1_64 tap1_65 tap1_66 tap1_67 tap1_68 tap1_69
+ tap1_70 tap1_71 tap1_72 tap1_73 tap1_74 tap1_75 tap1_76 tap1_77 tap1_78 tap1_79
+ swap swapb zero cal phase_valid no_crossing

* analog to logic at half the supply
* A bridge delay of 1 ps keeps the taps and clk in the order that the analog run gives them.
acontrols [clk rst_n enable average2 average1 average0] [logic_clk logic_rst_n logic_enable
+ logic_average2 logic_average1 logic_average0] to_logic
* vector bits go most significant first
ataps0 [
+ tap0_79 tap0_78 tap0_77 tap0_76 tap0_75 tap0_74 tap0_73 tap0_72 tap0_71 tap0_70
+ tap0_69 tap0_68 tap0_67 tap0_66 tap0_65 tap0_64 tap0_63 tap0_62 tap0_61 tap0_60
+ tap0_59 tap0_58 tap0_57 tap0_56 tap0_55 tap0_54 tap0_53 tap0_52 tap0_51 tap0_50
+ tap0_49 tap0_48 tap0_47 tap0_46 tap0_45 tap0_44 tap0_43 tap0_42 tap0_41 tap0_40
+ tap0_39 tap0_38 tap0_37 tap0_36 tap0_35 tap0_34 tap0_33 tap0_32 tap0_31 tap0_30
+ tap0_29 tap0_28 tap0_27 tap0_26 tap0_25 tap0_24 tap0_23 tap0_22 tap0_21 tap0_20
+ tap0_19 tap0_18 tap0_17 tap0_16 tap0_15 tap0_14 tap0_13 tap0_12 tap0_11 tap0_10
+ tap0_9 tap0_8 tap0_7 tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ ] [
+ logic_tap0_79 logic_tap0_78 logic_tap0_77 logic_tap0_76 logic_tap0_75 logic_tap0_74 logic_tap0_73 logic_tap0_72 logic_tap0_71 logic_tap0_70
+ logic_tap0_69 logic_tap0_68 logic_tap0_67 logic_tap0_66 logic_tap0_65 logic_tap0_64 logic_tap0_63 logic_tap0_62 logic_tap0_61 logic_tap0_60
+ logic_tap0_59 logic_tap0_58 logic_tap0_57 logic_tap0_56 logic_tap0_55 logic_tap0_54 logic_tap0_53 logic_tap0_52 logic_tap0_51 logic_tap0_50
+ logic_tap0_49 logic_tap0_48 logic_tap0_47 logic_tap0_46 logic_tap0_45 logic_tap0_44 logic_tap0_43 logic_tap0_42 logic_tap0_41 logic_tap0_40
+ logic_tap0_39 logic_tap0_38 logic_tap0_37 logic_tap0_36 logic_tap0_35 logic_tap0_34 logic_tap0_33 logic_tap0_32 logic_tap0_31 logic_tap0_30
+ logic_tap0_29 logic_tap0_28 logic_tap0_27 logic_tap0_26 logic_tap0_25 logic_tap0_24 logic_tap0_23 logic_tap0_22 logic_tap0_21 logic_tap0_20
+ logic_tap0_19 logic_tap0_18 logic_tap0_17 logic_tap0_16 logic_tap0_15 logic_tap0_14 logic_tap0_13 logic_tap0_12 logic_tap0_11 logic_tap0_10
+ logic_tap0_9 logic_tap0_8 logic_tap0_7 logic_tap0_6 logic_tap0_5 logic_tap0_4 logic_tap0_3 logic_tap0_2 logic_tap0_1 logic_tap0_0
+ ] to_logic
ataps1 [
+ tap1_79 tap1_78 tap1_77 tap1_76 tap1_75 tap1_74 tap1_73 tap1_72 tap1_71 tap1_70
+ tap1_69 tap1_68 tap1_67 tap1_66 tap1_65 tap1_64 tap1_63 tap1_62 tap1_61 tap1_60
+ tap1_59 tap1_58 tap1_57 tap1_56 tap1_55 tap1_54 tap1_53 tap1_52 tap1_51 tap1_50
+ tap1_49 tap1_48 tap1_47 tap1_46 tap1_45 tap1_44 tap1_43 tap1_42 tap1_41 tap1_40
+ tap1_39 tap1_38 tap1_37 tap1_36 tap1_35 tap1_34 tap1_33 tap1_32 tap1_31 tap1_30
+ tap1_29 tap1_28 tap1_27 tap1_26 tap1_25 tap1_24 tap1_23 tap1_22 tap1_21 tap1_20
+ tap1_19 tap1_18 tap1_17 tap1_16 tap1_15 tap1_14 tap1_13 tap1_12 tap1_11 tap1_10
+ tap1_9 tap1_8 tap1_7 tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ ] [
+ logic_tap1_79 logic_tap1_78 logic_tap1_77 logic_tap1_76 logic_tap1_75 logic_tap1_74 logic_tap1_73 logic_tap1_72 logic_tap1_71 logic_tap1_70
+ logic_tap1_69 logic_tap1_68 logic_tap1_67 logic_tap1_66 logic_tap1_65 logic_tap1_64 logic_tap1_63 logic_tap1_62 logic_tap1_61 logic_tap1_60
+ logic_tap1_59 logic_tap1_58 logic_tap1_57 logic_tap1_56 logic_tap1_55 logic_tap1_54 logic_tap1_53 logic_tap1_52 logic_tap1_51 logic_tap1_50
+ logic_tap1_49 logic_tap1_48 logic_tap1_47 logic_tap1_46 logic_tap1_45 logic_tap1_44 logic_tap1_43 logic_tap1_42 logic_tap1_41 logic_tap1_40
+ logic_tap1_39 logic_tap1_38 logic_tap1_37 logic_tap1_36 logic_tap1_35 logic_tap1_34 logic_tap1_33 logic_tap1_32 logic_tap1_31 logic_tap1_30
+ logic_tap1_29 logic_tap1_28 logic_tap1_27 logic_tap1_26 logic_tap1_25 logic_tap1_24 logic_tap1_23 logic_tap1_22 logic_tap1_21 logic_tap1_20
+ logic_tap1_19 logic_tap1_18 logic_tap1_17 logic_tap1_16 logic_tap1_15 logic_tap1_14 logic_tap1_13 logic_tap1_12 logic_tap1_11 logic_tap1_10
+ logic_tap1_9 logic_tap1_8 logic_tap1_7 logic_tap1_6 logic_tap1_5 logic_tap1_4 logic_tap1_3 logic_tap1_2 logic_tap1_1 logic_tap1_0
+ ] to_logic

* logic
alogic [logic_clk logic_rst_n logic_enable logic_average2 logic_average1 logic_average0
+ logic_tap0_79 logic_tap0_78 logic_tap0_77 logic_tap0_76 logic_tap0_75 logic_tap0_74 logic_tap0_73 logic_tap0_72 logic_tap0_71 logic_tap0_70
+ logic_tap0_69 logic_tap0_68 logic_tap0_67 logic_tap0_66 logic_tap0_65 logic_tap0_64 logic_tap0_63 logic_tap0_62 logic_tap0_61 logic_tap0_60
+ logic_tap0_59 logic_tap0_58 logic_tap0_57 logic_tap0_56 logic_tap0_55 logic_tap0_54 logic_tap0_53 logic_tap0_52 logic_tap0_51 logic_tap0_50
+ logic_tap0_49 logic_tap0_48 logic_tap0_47 logic_tap0_46 logic_tap0_45 logic_tap0_44 logic_tap0_43 logic_tap0_42 logic_tap0_41 logic_tap0_40
+ logic_tap0_39 logic_tap0_38 logic_tap0_37 logic_tap0_36 logic_tap0_35 logic_tap0_34 logic_tap0_33 logic_tap0_32 logic_tap0_31 logic_tap0_30
+ logic_tap0_29 logic_tap0_28 logic_tap0_27 logic_tap0_26 logic_tap0_25 logic_tap0_24 logic_tap0_23 logic_tap0_22 logic_tap0_21 logic_tap0_20
+ logic_tap0_19 logic_tap0_18 logic_tap0_17 logic_tap0_16 logic_tap0_15 logic_tap0_14 logic_tap0_13 logic_tap0_12 logic_tap0_11 logic_tap0_10
+ logic_tap0_9 logic_tap0_8 logic_tap0_7 logic_tap0_6 logic_tap0_5 logic_tap0_4 logic_tap0_3 logic_tap0_2 logic_tap0_1 logic_tap0_0
+ logic_tap1_79 logic_tap1_78 logic_tap1_77 logic_tap1_76 logic_tap1_75 logic_tap1_74 logic_tap1_73 logic_tap1_72 logic_tap1_71 logic_tap1_70
+ logic_tap1_69 logic_tap1_68 logic_tap1_67 logic_tap1_66 logic_tap1_65 logic_tap1_64 logic_tap1_63 logic_tap1_62 logic_tap1_61 logic_tap1_60
+ logic_tap1_59 logic_tap1_58 logic_tap1_57 logic_tap1_56 logic_tap1_55 logic_tap1_54 logic_tap1_53 logic_tap1_52 logic_tap1_51 logic_tap1_50
+ logic_tap1_49 logic_tap1_48 logic_tap1_47 logic_tap1_46 logic_tap1_45 logic_tap1_44 logic_tap1_43 logic_tap1_42 logic_tap1_41 logic_tap1_40
+ logic_tap1_39 logic_tap1_38 logic_tap1_37 logic_tap1_36 logic_tap1_35 logic_tap1_34 logic_tap1_33 logic_tap1_32 logic_tap1_31 logic_tap1_30
+ logic_tap1_29 logic_tap1_28 logic_tap1_27 logic_tap1_26 logic_tap1_25 logic_tap1_24 logic_tap1_23 logic_tap1_22 logic_tap1_21 logic_tap1_20
+ logic_tap1_19 logic_tap1_18 logic_tap1_17 logic_tap1_16 logic_tap1_15 logic_tap1_14 logic_tap1_13 logic_tap1_12 logic_tap1_11 logic_tap1_10
+ logic_tap1_9 logic_tap1_8 logic_tap1_7 logic_tap1_6 logic_tap1_5 logic_tap1_4 logic_tap1_3 logic_tap1_2 logic_tap1_1 logic_tap1_0
+ ] [logic_swap logic_zero logic_cal
+ logic_phase17 logic_phase16 logic_phase15 logic_phase14 logic_phase13 logic_phase12 logic_phase11 logic_phase10 logic_phase9 logic_phase8
+ logic_phase7 logic_phase6 logic_phase5 logic_phase4 logic_phase3 logic_phase2 logic_phase1 logic_phase0
+ logic_phase_valid logic_no_crossing] null phase_model

* logic to analog, swapb made here
aswapb logic_swap logic_swapb inverter
acontrols_out [logic_swap logic_swapb logic_zero logic_cal logic_phase_valid logic_no_crossing]
+ [swap swapb zero cal phase_valid no_crossing] to_analog
.ends phase_logic

* Detector with its logic, the taps inside
* The supply ports are not named vdd and vss: with a port named vdd, ngspice joined the
* detector's supply to a new node named {vdd} inside this subcircuit, left at about 0.3 V.
.subckt phase_detector outp_a outn_a outp_b outn_b clk en rst_n enable average2 average1 average0
+ swap zero cal phase_valid no_crossing supply ground
xpd outp_a outn_a outp_b outn_b clk swap swapb zero cal
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap0_5 tap0_6 tap0_7 tap0_8 tap0_9
+ tap0_10 tap0_11 tap0_12 tap0_13 tap0_14 tap0_15 tap0_16 tap0_17 tap0_18 tap0_19
+ tap0_20 tap0_21 tap0_22 tap0_23 tap0_24 tap0_25 tap0_26 tap0_27 tap0_28 tap0_29
+ tap0_30 tap0_31 tap0_32 tap0_33 tap0_34 tap0_35 tap0_36 tap0_37 tap0_38 tap0_39
+ tap0_40 tap0_41 tap0_42 tap0_43 tap0_44 tap0_45 tap0_46 tap0_47 tap0_48 tap0_49
+ tap0_50 tap0_51 tap0_52 tap0_53 tap0_54 tap0_55 tap0_56 tap0_57 tap0_58 tap0_59
+ tap0_60 tap0_61 tap0_62 tap0_63 tap0_64 tap0_65 tap0_66 tap0_67 tap0_68 tap0_69
+ tap0_70 tap0_71 tap0_72 tap0_73 tap0_74 tap0_75 tap0_76 tap0_77 tap0_78 tap0_79
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9
+ tap1_10 tap1_11 tap1_12 tap1_13 tap1_14 tap1_15 tap1_16 tap1_17 tap1_18 tap1_19
+ tap1_20 tap1_21 tap1_22 tap1_23 tap1_24 tap1_25 tap1_26 tap1_27 tap1_28 tap1_29
+ tap1_30 tap1_31 tap1_32 tap1_33 tap1_34 tap1_35 tap1_36 tap1_37 tap1_38 tap1_39
+ tap1_40 tap1_41 tap1_42 tap1_43 tap1_44 tap1_45 tap1_46 tap1_47 tap1_48 tap1_49
+ tap1_50 tap1_51 tap1_52 tap1_53 tap1_54 tap1_55 tap1_56 tap1_57 tap1_58 tap1_59
+ tap1_60 tap1_61 tap1_62 tap1_63 tap1_64 tap1_65 tap1_66 tap1_67 tap1_68 tap1_69
+ tap1_70 tap1_71 tap1_72 tap1_73 tap1_74 tap1_75 tap1_76 tap1_77 tap1_78 tap1_79
+ en supply ground snotrack_pd
xlogic clk rst_n enable average2 average1 average0
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap0_5 tap0_6 tap0_7 tap0_8 tap0_9
+ tap0_10 tap0_11 tap0_12 tap0_13 tap0_14 tap0_15 tap0_16 tap0_17 tap0_18 tap0_19
+ tap0_20 tap0_21 tap0_22 tap0_23 tap0_24 tap0_25 tap0_26 tap0_27 tap0_28 tap0_29
+ tap0_30 tap0_31 tap0_32 tap0_33 tap0_34 tap0_35 tap0_36 tap0_37 tap0_38 tap0_39
+ tap0_40 tap0_41 tap0_42 tap0_43 tap0_44 tap0_45 tap0_46 tap0_47 tap0_48 tap0_49
+ tap0_50 tap0_51 tap0_52 tap0_53 tap0_54 tap0_55 tap0_56 tap0_57 tap0_58 tap0_59
+ tap0_60 tap0_61 tap0_62 tap0_63 tap0_64 tap0_65 tap0_66 tap0_67 tap0_68 tap0_69
+ tap0_70 tap0_71 tap0_72 tap0_73 tap0_74 tap0_75 tap0_76 tap0_77 tap0_78 tap0_79
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9
+ tap1_10 tap1_11 tap1_12 tap1_13 tap1_14 tap1_15 tap1_16 tap1_17 tap1_18 tap1_19
+ tap1_20 tap1_21 tap1_22 tap1_23 tap1_24 tap1_25 tap1_26 tap1_27 tap1_28 tap1_29
+ tap1_30 tap1_31 tap1_32 tap1_33 tap1_34 tap1_35 tap1_36 tap1_37 tap1_38 tap1_39
+ tap1_40 tap1_41 tap1_42 tap1_43 tap1_44 tap1_45 tap1_46 tap1_47 tap1_48 tap1_49
+ tap1_50 tap1_51 tap1_52 tap1_53 tap1_54 tap1_55 tap1_56 tap1_57 tap1_58 tap1_59
+ tap1_60 tap1_61 tap1_62 tap1_63 tap1_64 tap1_65 tap1_66 tap1_67 tap1_68 tap1_69
+ tap1_70 tap1_71 tap1_72 tap1_73 tap1_74 tap1_75 tap1_76 tap1_77 tap1_78 tap1_79
+ swap swapb zero cal phase_valid no_crossing phase_logic
.ends phase_detector
