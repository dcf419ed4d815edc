* scratch run
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 105
.param vdd=1.62
.include /work/wt/follower/build/ramuf_bias.spice
.include /work/wt/follower/build/ramuf_ddta_input.spice
.include /work/wt/follower/build/ramuf_ddta_classab.spice
.include /work/wt/follower/build/ramuf_ddta_follower.spice
.include /work/wt/follower/build/ramuf_ddta_vtoi.spice
* ============================================================================
* thd.sp    LP distortion at 10 kHz, 200 mV peak
* ============================================================================
.include /work/wt/follower/benches/harness.inc
.include /work/wt/follower/benches/supplies.inc

.param fin=10k ain=0.2
VIN  vin_src 0 dc {vcm} sin({vcm} {ain} {fin} 0 0 0)
VRST rst_src 0 {vdd}

* Tight tolerances and Gear integration keep the numerical floor near 1e-4 %.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear maxord=2

.control
save v(lp) v(vcm) v(vin)
tran 50n 500u 0 50n
linearize v(lp) v(vcm) v(vin)
let lp_out = v(lp) - v(vcm)
let vin_in = v(vin) - v(vcm)
write thd.raw lp_out vin_in
.endc
.end
