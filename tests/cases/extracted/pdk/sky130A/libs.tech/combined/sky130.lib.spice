* Cut-down sky130 library: the typical section with the capacitor parameters only
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_cap_nom.spice
.include continuous/models_capacitors.spice
.endl tt
