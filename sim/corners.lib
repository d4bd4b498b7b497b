* Corners of the block testbenches, as the sign-off corners define them
* A testbench picks one with `.lib "sim/corners.lib" NAME`. Each section sets the kit's models,
* vsupply and the temperature, and the includes are the ones that the kit's own sections make,
* with the resistor and capacitor files of the corner in place of the typical ones.

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.param vsupply=1.8
.temp 27
.endl tt

* ss, 1.71 V, -20 C, high R and C
.lib ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice"
.param vsupply=1.71
.temp -20
.endl ss_cold

* ff, 1.89 V, 105 C, low R and C
.lib ff_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice"
.param vsupply=1.89
.temp 105
.endl ff_hot

* crossings of the block testbenches

* ff, 1.89 V, -20 C, low R and C
.lib ff_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice"
.param vsupply=1.89
.temp -20
.endl ff_cold

* ss, 1.71 V, 105 C, high R and C
.lib ss_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice"
.param vsupply=1.71
.temp 105
.endl ss_hot
