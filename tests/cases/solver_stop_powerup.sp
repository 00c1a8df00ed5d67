solver_stop_powerup: whole reset stopping in ngspice at the trigger flip
* ==============================================================================
* solver_stop_powerup.sp  Power-up run that stops with "timestep too small"
* ==============================================================================
* Copied from the run folder of bench powerup, slow_cold on the 10 ms ramp,
* of signoff run signoff/por.toml at trtol=0.05, with the cells inlined
* and the kit's model folder left to sourcepath. The core is the extracted
* one. At trtol=0.05 the run stops near 11.12 ms as the Schmitt trigger
* flips; at trtol=0.02 the steps taper into the flip and it runs through.
* make solver-stop runs both (design notes, section 17).

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 trtol=0.05 rshunt=1e12
.temp 0
.param vdd=1.08
.param ramp=0.01
* The cells of bench powerup
* por_core, extracted by Magic
.subckt por_core vdd vss nbias dis vcap sch_n
X0 nbias nbias net_49_28_10_9 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X1 nbias nbias net_49_28_11_8 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.16772n ps=0.25244m w=0.5u l=10u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.19511n ps=0.44782m w=0.5u l=10u pre_layout=0
X4 net_28_52_24_54 pbias net_18_14_24_54 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X5 net_28_52_22_74 pbias net_18_14_22_74 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X6 pout_3 pbias pout_4 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X7 net_28_52_20_94 pbias net_18_14_20_94 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X8 net_28_52_21_84 pbias net_18_14_21_84 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X9 mid dis vdd vdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X10 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X11 nout_3 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X12 net_28_52_8_2 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X13 net_28_52_9_1 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X14 net_28_52_6_4 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X15 net_18_14_28_14 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X16 net_18_14_27_24 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X17 net_18_14_26_34 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X18 net_18_14_25_44 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X19 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X20 net_28_52_10 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X21 net_49_28_19_14 pbias net_38_9_19_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X22 vss vcap nlow vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X23 vdd vdd vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=10u pre_layout=0
X24 net_49_28_20_04 pbias net_38_9_20_04 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X25 vcap vss cap_cmim l=40.8u w=40.8u
X26 net_38_9_19_14 pbias net_28_52_19_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X27 vcap dis mid vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X28 net_49_28_5_5 nbias net_38_9_5_5 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X29 net_38_9_20_04 pbias net_28_52_20_04 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X30 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X31 net_28_52_28_14 pbias net_18_14_28_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X32 net_28_52_27_24 pbias net_18_14_27_24 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X33 net_28_52_26_34 pbias net_18_14_26_34 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X34 net_38_9_5_5 nbias net_28_52_5_5 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X35 net_28_52_25_44 pbias net_18_14_25_44 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X36 pbias pbias net_49_28_19_14 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X37 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X38 net_28_52_11_8 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X39 net_28_52_10_9 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X40 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X41 pbias pbias net_49_28_20_04 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X42 vdd vcap phigh vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X43 nlow vcap sch_n vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X44 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X45 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X46 net_38_9_4_6 nbias net_28_52_4_6 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X47 net_38_9_2_8 nbias net_28_52_2_8 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X48 net_38_9_3_7 nbias net_28_52_3_7 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X49 net_49_28_22_74 pbias net_38_9_22_74 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X50 pout_1 pbias pout_2 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X51 net_49_28_24_54 pbias net_38_9_24_54 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X52 net_49_28_20_94 pbias net_38_9_20_94 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X53 net_49_28_21_84 pbias net_38_9_21_84 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X54 nbias nbias net_49_28_5_5 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X55 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=10u pre_layout=0
X56 net_49_28_4_6 nbias net_38_9_4_6 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X57 net_49_28_2_8 nbias net_38_9_2_8 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X58 net_49_28_3_7 nbias net_38_9_3_7 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X59 net_49_28_8_2 nbias net_38_9_8_2 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X60 net_49_28_9_1 nbias net_38_9_9_1 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X61 nbias nbias net_49_28_3_7 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X62 nbias nbias net_49_28_4_6 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X63 net_49_28_6_4 nbias net_38_9_6_4 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X64 nout_1 nbias nout_2 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X65 net_38_9_22_74 pbias net_28_52_22_74 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X66 pout_2 pbias pout_3 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X67 net_38_9_24_54 pbias net_28_52_24_54 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X68 nbias nbias net_49_28_2_8 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X69 vdd vdd vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=10u pre_layout=0
X70 net_38_9_20_94 pbias net_28_52_20_94 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X71 net_38_9_21_84 pbias net_28_52_21_84 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X72 net_49_28_10 nbias net_38_9_10 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X73 net_38_9_8_2 nbias net_28_52_8_2 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X74 net_38_9_9_1 nbias net_28_52_9_1 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X75 net_38_9_6_4 nbias net_28_52_6_4 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X76 nout_2 nbias nout_3 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X77 net_18_14_19_14 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X78 net_38_9_10 nbias net_28_52_10 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X79 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=10u pre_layout=0
X80 net_18_14_20_04 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X81 vcap pbias pout_1 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X82 pbias pbias net_49_28_24_54 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X83 phigh vcap sch_n vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X84 pbias pbias net_49_28_20_94 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X85 pbias pbias net_49_28_21_84 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X86 pbias pbias net_49_28_22_74 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X87 nlow sch_n vdd vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X88 net_28_52_3_7 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X89 net_28_52_4_6 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X90 net_28_52_2_8 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X91 nbias nbias net_49_28_9_1 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X92 nbias nbias net_49_28_6_4 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X93 pbias nbias nout_1 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X94 nbias nbias net_49_28_8_2 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X95 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X96 net_49_28_28_14 pbias net_38_9_28_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X97 net_49_28_27_24 pbias net_38_9_27_24 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X98 net_49_28_26_34 pbias net_38_9_26_34 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X99 net_49_28_25_44 pbias net_38_9_25_44 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X100 vcap vss cap_cmim l=40.8u w=40.8u
X101 nbias nbias net_49_28_10 vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X102 net_38_9_28_14 pbias net_28_52_28_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X103 net_38_9_27_24 pbias net_28_52_27_24 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X104 net_49_28_10_9 nbias net_38_9_10_9 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X105 net_49_28_11_8 nbias net_38_9_11_8 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X106 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X107 net_38_9_26_34 pbias net_28_52_26_34 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X108 net_38_9_25_44 pbias net_28_52_25_44 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X109 net_28_52_19_14 pbias net_18_14_19_14 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X110 net_28_52_20_04 pbias net_18_14_20_04 vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X111 net_38_9_10_9 nbias net_28_52_10_9 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X112 net_38_9_11_8 nbias net_28_52_11_8 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X113 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X114 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X115 mid dis vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X116 pout_4 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X117 net_18_14_24_54 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X118 net_18_14_21_84 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X119 net_18_14_22_74 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X120 vcap vss cap_cmim l=40.8u w=40.8u
X121 net_18_14_20_94 pbias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X122 phigh sch_n vss vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X123 vcap vss cap_cmim l=40.8u w=40.8u
X124 net_28_52_5_5 nbias vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X125 pbias pbias net_49_28_28_14 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X126 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=10u pre_layout=0
X127 pbias pbias net_49_28_27_24 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X128 pbias pbias net_49_28_26_34 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
X129 pbias pbias net_49_28_25_44 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=10u pre_layout=0
Cw0 dis mid 3.2675e-16
Cw1 dis vcap 2.189e-16
Cw2 dis vdd 5.3536e-16
Cw3 dis vss 1.81425e-15
Cw4 mid pbias 4.57e-18
Cw5 mid vcap 1.6241e-16
Cw6 mid vdd 1.5361e-16
Cw7 mid vss 2.0434e-16
Cw8 nbias net_28_52_10_9 1.75e-18
Cw9 nbias net_28_52_11_8 4.7e-18
Cw10 nbias net_28_52_2_8 4.7e-18
Cw11 nbias net_28_52_3_7 1.75e-18
Cw12 nbias net_38_9_10_9 1.75e-18
Cw13 nbias net_38_9_11_8 4.7e-18
Cw14 nbias net_38_9_2_8 4.7e-18
Cw15 nbias net_38_9_3_7 1.75e-18
Cw16 nbias net_49_28_10_9 1.75e-18
Cw17 nbias net_49_28_11_8 4.7e-18
Cw18 nbias net_49_28_2_8 4.7e-18
Cw19 nbias net_49_28_3_7 1.75e-18
Cw20 nbias pbias 2.1307e-16
Cw21 nbias vss 4.98238e-14
Cw22 net_18_14_19_14 pbias 4.7e-18
Cw23 net_18_14_20_04 pbias 1.75e-18
Cw24 net_18_14_27_24 pbias 1.75e-18
Cw25 net_18_14_28_14 pbias 4.7e-18
Cw26 net_28_52_19_14 pbias 4.7e-18
Cw27 net_28_52_20_04 pbias 1.75e-18
Cw28 net_28_52_27_24 pbias 1.75e-18
Cw29 net_28_52_28_14 pbias 4.7e-18
Cw30 net_38_9_19_14 pbias 4.7e-18
Cw31 net_38_9_20_04 pbias 1.75e-18
Cw32 net_38_9_27_24 pbias 1.75e-18
Cw33 net_38_9_28_14 pbias 4.7e-18
Cw34 net_49_28_19_14 pbias 4.7e-18
Cw35 net_49_28_20_04 pbias 1.75e-18
Cw36 net_49_28_27_24 pbias 1.75e-18
Cw37 net_49_28_28_14 pbias 4.7e-18
Cw38 nlow phigh 4.306e-17
Cw39 nlow sch_n 2.3283e-16
Cw40 nlow vcap 2.6592e-16
Cw41 nlow vdd 2.435e-17
Cw42 nlow vss 4.5006e-16
Cw43 pbias phigh 5.621e-17
Cw44 pbias sch_n 4.94e-18
Cw45 pbias vcap 2.6814e-16
Cw46 pbias vdd 6.09147e-14
Cw47 pbias vss 2.12237e-15
Cw48 phigh sch_n 1.9023e-16
Cw49 phigh vcap 2.6142e-16
Cw50 phigh vdd 2.9984e-16
Cw51 phigh vss 9.329e-17
Cw52 sch_n vcap 1.9176e-16
Cw53 sch_n vdd 1.3904e-15
Cw54 sch_n vss 2.22153e-15
Cw55 vcap vdd 2.63605e-15
Cw56 vcap vss 3.29467e-14
Cw57 vdd vss 4.03049e-15
.ends por_core

* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_buf_1

* por_bias
.subckt por_bias vdd vss nbias
Xload_0 stack vss load_1 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_1 load_1 vss load_2 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_2 load_2 vss load_3 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_3 load_3 vss load_4 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_4 load_4 vss vdd vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xupper stack stack nbias vss sg13_lv_nmos w=4u l=10u ng=1
.ends por_bias

* por_bod
.subckt por_bod vdd vss bod_n
Xrt0 vdd dt1 vss rhigh w=2u l=44u
Xrt1 dt1 dt2 vss rhigh w=2u l=44u
Xrt2 dt2 dt3 vss rhigh w=2u l=44u
Xrt3 dt3 dt4 vss rhigh w=2u l=44u
Xrt4 dt4 dt5 vss rhigh w=2u l=44u
Xrt5 dt5 dt6 vss rhigh w=2u l=44u
Xrt6 dt6 dt7 vss rhigh w=2u l=44u
Xrt7 dt7 dt8 vss rhigh w=2u l=44u
Xrt8 dt8 dt9 vss rhigh w=2u l=44u
Xrt9 dt9 dt10 vss rhigh w=2u l=44u
Xrt10 dt10 dt11 vss rhigh w=2u l=44u
Xrt11 dt11 dt12 vss rhigh w=2u l=44u
Xrt12 dt12 dt13 vss rhigh w=2u l=44u
Xrt13 dt13 dt14 vss rhigh w=2u l=44u
Xrt14 dt14 dt15 vss rhigh w=2u l=44u
Xrt15 dt15 dt16 vss rhigh w=2u l=44u
Xrt16 dt16 dt17 vss rhigh w=2u l=44u
Xrt17 dt17 dt18 vss rhigh w=2u l=44u
Xrt18 dt18 dt19 vss rhigh w=2u l=44u
Xrt19 dt19 dt20 vss rhigh w=2u l=44u
Xrt20 dt20 dt21 vss rhigh w=2u l=44u
Xrt21 dt21 dt22 vss rhigh w=2u l=44u
Xrt22 dt22 dt23 vss rhigh w=2u l=44u
Xrt23 dt23 tap vss rhigh w=2u l=60u
Xrb0 tap db1 vss rhigh w=2u l=44u
Xrb1 db1 db2 vss rhigh w=2u l=44u
Xrb2 db2 db3 vss rhigh w=2u l=44u
Xrb3 db3 db4 vss rhigh w=2u l=44u
Xrb4 db4 db5 vss rhigh w=2u l=44u
Xrb5 db5 db6 vss rhigh w=2u l=44u
Xrb6 db6 db7 vss rhigh w=2u l=44u
Xrb7 db7 db8 vss rhigh w=2u l=44u
Xrb8 db8 db9 vss rhigh w=2u l=44u
Xrb9 db9 db10 vss rhigh w=2u l=44u
Xrb10 db10 db11 vss rhigh w=2u l=44u
Xrb11 db11 db12 vss rhigh w=2u l=44u
Xrb12 db12 db13 vss rhigh w=2u l=44u
Xrb13 db13 db14 vss rhigh w=2u l=44u
Xrb14 db14 db15 vss rhigh w=2u l=44u
Xrb15 db15 dh vss rhigh w=2u l=44u
Xrh dh vss vss rhigh w=2u l=50.6u
Xhys dh bod_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1
Xm1 cmp tap s1 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2a pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2b pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2c pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2d pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2e pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2f pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2g pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xm2h pref tap s2 vss sg13_lv_nmos w=20u l=10u ng=2
Xra0 s2 ra1 vss rppd w=0.5u l=42u b=3
Xra1 ra1 ra2 vss rppd w=0.5u l=42u b=3
Xra2 ra2 ra3 vss rppd w=0.5u l=42u b=3
Xra3 ra3 ra4 vss rppd w=0.5u l=42u b=3
Xra4 ra4 ra5 vss rppd w=0.5u l=42u b=3
Xra5 ra5 ra6 vss rppd w=0.5u l=42u b=3
Xra6 ra6 ra7 vss rppd w=0.5u l=42u b=3
Xra7 ra7 s1 vss rppd w=0.5u l=42u b=3
Xrc0 s1 rc1 vss rppd w=0.5u l=42u b=3
Xrc1 rc1 rc2 vss rppd w=0.5u l=42u b=3
Xrc2 rc2 rc3 vss rppd w=0.5u l=42u b=3
Xrc3 rc3 rc4 vss rppd w=0.5u l=42u b=3
Xrc4 rc4 rc5 vss rppd w=0.5u l=42u b=3
Xrc5 rc5 rc6 vss rppd w=0.5u l=42u b=3
Xrc6 rc6 rc7 vss rppd w=0.5u l=42u b=3
Xrc7 rc7 rc8 vss rppd w=0.5u l=42u b=3
Xrc8 rc8 rc9 vss rppd w=0.5u l=42u b=3
Xrc9 rc9 rc10 vss rppd w=0.5u l=42u b=3
Xrc10 rc10 rc11 vss rppd w=0.5u l=42u b=3
Xrc11 rc11 rc12 vss rppd w=0.5u l=42u b=3
Xrc12 rc12 rc13 vss rppd w=0.5u l=42u b=3
Xrc13 rc13 rc14 vss rppd w=0.5u l=42u b=3
Xrc14 rc14 rc15 vss rppd w=0.5u l=42u b=3
Xrc15 rc15 rc16 vss rppd w=0.5u l=42u b=3
Xrc16 rc16 vss vss rppd w=0.5u l=42u b=3
Xpd0 pref pref pd1 vdd sg13_lv_pmos w=40u l=10u ng=4
Xpd1 pd1 pref vdd vdd sg13_lv_pmos w=40u l=10u ng=4
Xpo0 cmp pref po1 vdd sg13_lv_pmos w=40u l=10u ng=4
Xpo1 po1 pref vdd vdd sg13_lv_pmos w=40u l=10u ng=4
Xp3 nb pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1
Xn3 nb nb vss vss sg13_lv_nmos w=1u l=5u ng=1
Xp2 out2 cmp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
Xn2 out2 nb vss vss sg13_lv_nmos w=1u l=5u ng=1
Xck hz vdd cap_cmim w=8u l=8u
Xnz hz nb vss vss sg13_lv_nmos w=1u l=5u ng=1
Xnh out2 hz vss vss sg13_lv_nmos w=4u l=0.5u ng=1
Xi1p ob1 out2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
Xi1n ob1 out2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1
Xi2p ob2 ob1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xi2n ob2 ob1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xi3p bod_n ob2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xi3n bod_n ob2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xw_tap   tap   vss cparasitic c=6f
xw_s1    s1    vss cparasitic c=6f
xw_s2    s2    vss cparasitic c=4f
xw_pref  pref  vss cparasitic c=3f
xw_cmp   cmp   vss cparasitic c=3f
xw_dh    dh    vss cparasitic c=2f
xw_nb    nb    vss cparasitic c=2f
xw_out2  out2  vss cparasitic c=2f
xw_ob1   ob1   vss cparasitic c=2f
xw_ob2   ob2   vss cparasitic c=2f
xw_hz    hz    vss cparasitic c=2f
.ends por_bod

* por_out
.subckt por_out vdd vss nbias bod_n sch_n dis por_n
Xbdb_p bod_b bod_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xbdb_n bod_b bod_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdly_p empty_n sch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdly_r empty_n bod_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdly_n empty_n sch_n dly_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdly_e dly_b bod_b dly_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdly_i0 dly_a nbias dly_i1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xdly_i1 dly_i1 nbias dly_i2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xdly_i2 dly_i2 nbias dly_i3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xdly_i3 dly_i3 nbias vss vss sg13_lv_nmos w=0.5u l=10u ng=1
Xdly_c empty_n vss cap_cmim w=16u l=16u
Xemp_p1 empty empty_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xemp_n1 empty empty_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
Xemp_p2 empty_sn empty vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xemp_n2 empty_sn empty vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xclr_p1 clr_a empty_sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclr_p2 clear bod_n clr_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclr_n1 clear empty_sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xclr_n2 clear bod_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhld_p1 hld_a clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xhld_p2 hold hold_n hld_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xhld_n1 hold clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhld_n2 hold hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhdn_p1 hdn_a bod_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xhdn_p2 hold_n hold hdn_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xhdn_n1 hold_n bod_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhdn_n2 hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdis_p dis hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdis_n dis hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrst_p1 rst_a dis vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xrst_p2 ready sch_n rst_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xrst_n1 ready dis vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrst_n2 ready sch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbuf1_p ready_n ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xbuf1_n ready_n ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbuf2_p por_n ready_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xbuf2_n por_n ready_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xw_hold  hold    vss cparasitic c=2f
xw_hldn  hold_n  vss cparasitic c=2f
xw_hlda  hld_a   vss cparasitic c=2f
xw_hdna  hdn_a   vss cparasitic c=2f
xw_clra  clr_a   vss cparasitic c=2f
xw_clr   clear   vss cparasitic c=2f
xw_rsta  rst_a   vss cparasitic c=2f
xw_rdy   ready   vss cparasitic c=2f
xw_rdyn  ready_n vss cparasitic c=2f
xw_dlya  dly_a   vss cparasitic c=2f
xw_dlyb  dly_b   vss cparasitic c=2f
xw_bodb  bod_b   vss cparasitic c=2f
xw_emp   empty   vss cparasitic c=2f
xw_emps  empty_sn vss cparasitic c=2f
.ends por_out

* por_wires
.subckt por_wires vss nbias bod_n sch_n dis por_n
xcnbias nbias vss cparasitic c=20f
xcbod   bod_n vss cparasitic c=20f
xcsch   sch_n vss cparasitic c=10f
xcdis   dis   vss cparasitic c=30f
xcpor   por_n vss cparasitic c=10f
.ends por_wires
.subckt por vdd vss por_n
xbias    vdd vss nbias              por_bias
xcore    vdd vss nbias dis vcap sch_n por_core
xbod     vdd vss bod_n              por_bod
xout     vdd vss nbias bod_n sch_n dis por_n por_out
xwires   vss nbias bod_n sch_n dis por_n por_wires
.ends por
.param ramp=1e-5
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10
xdut  vdd 0 por_n por
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f
.tran 1u {ramp + 7m} 0 10u
.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup.txt v(vdd) v(xdut.bod_n) v(por_n)
.endc
.param vdd=1.08
.param ramp=0.01
.end
