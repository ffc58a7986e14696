* snotrack phase detector

.subckt snotrack_pd outp_a outn_a outp_b outn_b clk swap swapb zero cal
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
+ en vdd vss

* filters ahead of the swap, so their tau must match on their own
xlpf_a outp_a outn_a filtp_a filtn_a vss snotrack_lpf
xlpf_b outp_b outn_b filtp_b filtn_b vss snotrack_lpf

* cross switch and comparators
xswap filtp_a filtn_a filtp_b filtn_b zp0 zn0 zp1 zn1 swap swapb vdd vss snotrack_swap
xzcd0 zp0 zn0 zero zc0 en vdd vss snotrack_zcd
xzcd1 zp1 zn1 zero zc1 en vdd vss snotrack_zcd

* delay lines
xtdl0 zc0 clk cal
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap0_5 tap0_6 tap0_7 tap0_8 tap0_9
+ tap0_10 tap0_11 tap0_12 tap0_13 tap0_14 tap0_15 tap0_16 tap0_17 tap0_18 tap0_19
+ tap0_20 tap0_21 tap0_22 tap0_23 tap0_24 tap0_25 tap0_26 tap0_27 tap0_28 tap0_29
+ tap0_30 tap0_31 tap0_32 tap0_33 tap0_34 tap0_35 tap0_36 tap0_37 tap0_38 tap0_39
+ tap0_40 tap0_41 tap0_42 tap0_43 tap0_44 tap0_45 tap0_46 tap0_47 tap0_48 tap0_49
+ tap0_50 tap0_51 tap0_52 tap0_53 tap0_54 tap0_55 tap0_56 tap0_57 tap0_58 tap0_59
+ tap0_60 tap0_61 tap0_62 tap0_63 tap0_64 tap0_65 tap0_66 tap0_67 tap0_68 tap0_69
+ tap0_70 tap0_71 tap0_72 tap0_73 tap0_74 tap0_75 tap0_76 tap0_77 tap0_78 tap0_79
+ en vdd vss snotrack_tdl
xtdl1 zc1 clk cal
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9
+ tap1_10 tap1_11 tap1_12 tap1_13 tap1_14 tap1_15 tap1_16 tap1_17 tap1_18 tap1_19
+ tap1_20 tap1_21 tap1_22 tap1_23 tap1_24 tap1_25 tap1_26 tap1_27 tap1_28 tap1_29
+ tap1_30 tap1_31 tap1_32 tap1_33 tap1_34 tap1_35 tap1_36 tap1_37 tap1_38 tap1_39
+ tap1_40 tap1_41 tap1_42 tap1_43 tap1_44 tap1_45 tap1_46 tap1_47 tap1_48 tap1_49
+ tap1_50 tap1_51 tap1_52 tap1_53 tap1_54 tap1_55 tap1_56 tap1_57 tap1_58 tap1_59
+ tap1_60 tap1_61 tap1_62 tap1_63 tap1_64 tap1_65 tap1_66 tap1_67 tap1_68 tap1_69
+ tap1_70 tap1_71 tap1_72 tap1_73 tap1_74 tap1_75 tap1_76 tap1_77 tap1_78 tap1_79
+ en vdd vss snotrack_tdl

* wire loads
xwire_zc0 zc0 vss cparasitic c=3f       ; 20 um, comparator 0 to its line
xwire_zc1 zc1 vss cparasitic c=3f       ; 20 um, comparator 1 to its line
xwire_clk clk vss cparasitic c=30f      ; 200 um, clk along both lines to the latches
* latch inputs of the logic, 2 fF a tap
xlatch0_0 tap0_0 vss cparasitic c=2f
xlatch0_1 tap0_1 vss cparasitic c=2f
xlatch0_2 tap0_2 vss cparasitic c=2f
xlatch0_3 tap0_3 vss cparasitic c=2f
xlatch0_4 tap0_4 vss cparasitic c=2f
xlatch0_5 tap0_5 vss cparasitic c=2f
xlatch0_6 tap0_6 vss cparasitic c=2f
xlatch0_7 tap0_7 vss cparasitic c=2f
xlatch0_8 tap0_8 vss cparasitic c=2f
xlatch0_9 tap0_9 vss cparasitic c=2f
xlatch0_10 tap0_10 vss cparasitic c=2f
xlatch0_11 tap0_11 vss cparasitic c=2f
xlatch0_12 tap0_12 vss cparasitic c=2f
xlatch0_13 tap0_13 vss cparasitic c=2f
xlatch0_14 tap0_14 vss cparasitic c=2f
xlatch0_15 tap0_15 vss cparasitic c=2f
xlatch0_16 tap0_16 vss cparasitic c=2f
xlatch0_17 tap0_17 vss cparasitic c=2f
xlatch0_18 tap0_18 vss cparasitic c=2f
xlatch0_19 tap0_19 vss cparasitic c=2f
xlatch0_20 tap0_20 vss cparasitic c=2f
xlatch0_21 tap0_21 vss cparasitic c=2f
xlatch0_22 tap0_22 vss cparasitic c=2f
xlatch0_23 tap0_23 vss cparasitic c=2f
xlatch0_24 tap0_24 vss cparasitic c=2f
xlatch0_25 tap0_25 vss cparasitic c=2f
xlatch0_26 tap0_26 vss cparasitic c=2f
xlatch0_27 tap0_27 vss cparasitic c=2f
xlatch0_28 tap0_28 vss cparasitic c=2f
xlatch0_29 tap0_29 vss cparasitic c=2f
xlatch0_30 tap0_30 vss cparasitic c=2f
xlatch0_31 tap0_31 vss cparasitic c=2f
xlatch0_32 tap0_32 vss cparasitic c=2f
xlatch0_33 tap0_33 vss cparasitic c=2f
xlatch0_34 tap0_34 vss cparasitic c=2f
xlatch0_35 tap0_35 vss cparasitic c=2f
xlatch0_36 tap0_36 vss cparasitic c=2f
xlatch0_37 tap0_37 vss cparasitic c=2f
xlatch0_38 tap0_38 vss cparasitic c=2f
xlatch0_39 tap0_39 vss cparasitic c=2f
xlatch0_40 tap0_40 vss cparasitic c=2f
xlatch0_41 tap0_41 vss cparasitic c=2f
xlatch0_42 tap0_42 vss cparasitic c=2f
xlatch0_43 tap0_43 vss cparasitic c=2f
xlatch0_44 tap0_44 vss cparasitic c=2f
xlatch0_45 tap0_45 vss cparasitic c=2f
xlatch0_46 tap0_46 vss cparasitic c=2f
xlatch0_47 tap0_47 vss cparasitic c=2f
xlatch0_48 tap0_48 vss cparasitic c=2f
xlatch0_49 tap0_49 vss cparasitic c=2f
xlatch0_50 tap0_50 vss cparasitic c=2f
xlatch0_51 tap0_51 vss cparasitic c=2f
xlatch0_52 tap0_52 vss cparasitic c=2f
xlatch0_53 tap0_53 vss cparasitic c=2f
xlatch0_54 tap0_54 vss cparasitic c=2f
xlatch0_55 tap0_55 vss cparasitic c=2f
xlatch0_56 tap0_56 vss cparasitic c=2f
xlatch0_57 tap0_57 vss cparasitic c=2f
xlatch0_58 tap0_58 vss cparasitic c=2f
xlatch0_59 tap0_59 vss cparasitic c=2f
xlatch0_60 tap0_60 vss cparasitic c=2f
xlatch0_61 tap0_61 vss cparasitic c=2f
xlatch0_62 tap0_62 vss cparasitic c=2f
xlatch0_63 tap0_63 vss cparasitic c=2f
xlatch0_64 tap0_64 vss cparasitic c=2f
xlatch0_65 tap0_65 vss cparasitic c=2f
xlatch0_66 tap0_66 vss cparasitic c=2f
xlatch0_67 tap0_67 vss cparasitic c=2f
xlatch0_68 tap0_68 vss cparasitic c=2f
xlatch0_69 tap0_69 vss cparasitic c=2f
xlatch0_70 tap0_70 vss cparasitic c=2f
xlatch0_71 tap0_71 vss cparasitic c=2f
xlatch0_72 tap0_72 vss cparasitic c=2f
xlatch0_73 tap0_73 vss cparasitic c=2f
xlatch0_74 tap0_74 vss cparasitic c=2f
xlatch0_75 tap0_75 vss cparasitic c=2f
xlatch0_76 tap0_76 vss cparasitic c=2f
xlatch0_77 tap0_77 vss cparasitic c=2f
xlatch0_78 tap0_78 vss cparasitic c=2f
xlatch0_79 tap0_79 vss cparasitic c=2f
xlatch1_0 tap1_0 vss cparasitic c=2f
xlatch1_1 tap1_1 vss cparasitic c=2f
xlatch1_2 tap1_2 vss cparasitic c=2f
xlatch1_3 tap1_3 vss cparasitic c=2f
xlatch1_4 tap1_4 vss cparasitic c=2f
xlatch1_5 tap1_5 vss cparasitic c=2f
xlatch1_6 tap1_6 vss cparasitic c=2f
xlatch1_7 tap1_7 vss cparasitic c=2f
xlatch1_8 tap1_8 vss cparasitic c=2f
xlatch1_9 tap1_9 vss cparasitic c=2f
xlatch1_10 tap1_10 vss cparasitic c=2f
xlatch1_11 tap1_11 vss cparasitic c=2f
xlatch1_12 tap1_12 vss cparasitic c=2f
xlatch1_13 tap1_13 vss cparasitic c=2f
xlatch1_14 tap1_14 vss cparasitic c=2f
xlatch1_15 tap1_15 vss cparasitic c=2f
xlatch1_16 tap1_16 vss cparasitic c=2f
xlatch1_17 tap1_17 vss cparasitic c=2f
xlatch1_18 tap1_18 vss cparasitic c=2f
xlatch1_19 tap1_19 vss cparasitic c=2f
xlatch1_20 tap1_20 vss cparasitic c=2f
xlatch1_21 tap1_21 vss cparasitic c=2f
xlatch1_22 tap1_22 vss cparasitic c=2f
xlatch1_23 tap1_23 vss cparasitic c=2f
xlatch1_24 tap1_24 vss cparasitic c=2f
xlatch1_25 tap1_25 vss cparasitic c=2f
xlatch1_26 tap1_26 vss cparasitic c=2f
xlatch1_27 tap1_27 vss cparasitic c=2f
xlatch1_28 tap1_28 vss cparasitic c=2f
xlatch1_29 tap1_29 vss cparasitic c=2f
xlatch1_30 tap1_30 vss cparasitic c=2f
xlatch1_31 tap1_31 vss cparasitic c=2f
xlatch1_32 tap1_32 vss cparasitic c=2f
xlatch1_33 tap1_33 vss cparasitic c=2f
xlatch1_34 tap1_34 vss cparasitic c=2f
xlatch1_35 tap1_35 vss cparasitic c=2f
xlatch1_36 tap1_36 vss cparasitic c=2f
xlatch1_37 tap1_37 vss cparasitic c=2f
xlatch1_38 tap1_38 vss cparasitic c=2f
xlatch1_39 tap1_39 vss cparasitic c=2f
xlatch1_40 tap1_40 vss cparasitic c=2f
xlatch1_41 tap1_41 vss cparasitic c=2f
xlatch1_42 tap1_42 vss cparasitic c=2f
xlatch1_43 tap1_43 vss cparasitic c=2f
xlatch1_44 tap1_44 vss cparasitic c=2f
xlatch1_45 tap1_45 vss cparasitic c=2f
xlatch1_46 tap1_46 vss cparasitic c=2f
xlatch1_47 tap1_47 vss cparasitic c=2f
xlatch1_48 tap1_48 vss cparasitic c=2f
xlatch1_49 tap1_49 vss cparasitic c=2f
xlatch1_50 tap1_50 vss cparasitic c=2f
xlatch1_51 tap1_51 vss cparasitic c=2f
xlatch1_52 tap1_52 vss cparasitic c=2f
xlatch1_53 tap1_53 vss cparasitic c=2f
xlatch1_54 tap1_54 vss cparasitic c=2f
xlatch1_55 tap1_55 vss cparasitic c=2f
xlatch1_56 tap1_56 vss cparasitic c=2f
xlatch1_57 tap1_57 vss cparasitic c=2f
xlatch1_58 tap1_58 vss cparasitic c=2f
xlatch1_59 tap1_59 vss cparasitic c=2f
xlatch1_60 tap1_60 vss cparasitic c=2f
xlatch1_61 tap1_61 vss cparasitic c=2f
xlatch1_62 tap1_62 vss cparasitic c=2f
xlatch1_63 tap1_63 vss cparasitic c=2f
xlatch1_64 tap1_64 vss cparasitic c=2f
xlatch1_65 tap1_65 vss cparasitic c=2f
xlatch1_66 tap1_66 vss cparasitic c=2f
xlatch1_67 tap1_67 vss cparasitic c=2f
xlatch1_68 tap1_68 vss cparasitic c=2f
xlatch1_69 tap1_69 vss cparasitic c=2f
xlatch1_70 tap1_70 vss cparasitic c=2f
xlatch1_71 tap1_71 vss cparasitic c=2f
xlatch1_72 tap1_72 vss cparasitic c=2f
xlatch1_73 tap1_73 vss cparasitic c=2f
xlatch1_74 tap1_74 vss cparasitic c=2f
xlatch1_75 tap1_75 vss cparasitic c=2f
xlatch1_76 tap1_76 vss cparasitic c=2f
xlatch1_77 tap1_77 vss cparasitic c=2f
xlatch1_78 tap1_78 vss cparasitic c=2f
xlatch1_79 tap1_79 vss cparasitic c=2f
.ends snotrack_pd
