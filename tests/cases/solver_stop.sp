solver_stop: delay core stopping in ngspice at the trigger flip
* ==============================================================================
* solver_stop.sp  Delay core run that stops with "timestep too small"
* ==============================================================================
* Copied from the run folder of bench core, slow_cold sample 10, of
* signoff run signoff/por_core.toml at ngspice's default trtol, with the
* cells inlined and the kit's model folder left to sourcepath. The core
* is the extracted one, with mismatch seed 10. At the default trtol the
* run stops near 1.16 ms as the Schmitt trigger flips; with trtol=0.02 it
* runs through. make solver-stop runs both (design notes, section 7).

.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerHBT.lib hbt_wcs_mismatch
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.option seed=10 method=gear reltol=1e-4 rshunt=1e12
.temp 0
.param vdd=1.08
* extracted por_core
* The cells of bench core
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
.param release=20u
vsupply source 0 {vdd}
rsupply source vdd 10
ibias vdd nbias 0.67u
xdut  vdd 0 nbias dis vcap sch_n por_core
vdrive drive 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
xdrv_p dis drive vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xdrv_n dis drive 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwdis  dis 0 cparasitic c=30f
xload1_p empty_n sch_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xload1_n empty_n sch_n 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xload2_p ready   sch_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xload2_n ready   sch_n 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwsch    sch_n 0 cparasitic c=10f
.param half={vdd / 2}
.save v(dis) v(sch_n)
.tran 1u {release + 6m} 0 5u
.meas tran opened  when v(dis)=half fall=1
.meas tran tripped when v(sch_n)=half fall=1
.meas tran delay_ms param='(tripped - opened) * 1e3'
.param vdd=1.08
.end
