* min
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {{library}}/continuous/parameters_fet_ss.spice
.include {{library}}/continuous/parameters_res_nom.spice
.include {{library}}/continuous/parameters_cap_nom.spice
.include {{library}}/continuous/models_global.spice
.include {{library}}/continuous/models_fet.spice
.include {{library}}/continuous/models_bjt.spice
.include {{library}}/continuous/models_diodes.spice
.include {{library}}/continuous/models_resistors.spice
.include {{library}}/continuous/models_capacitors.spice
.include {{library}}/corners/ss.spice
.include {{library}}/corners/ss/specialized_cells.spice
.include {{library}}/rescap/res_typical__cap_typical.spice
.include {{library}}/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 125
.param vdd=3.0
.param vccd=1.62
