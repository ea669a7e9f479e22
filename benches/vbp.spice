* vbp for benches that place the switch array without the top level
* The bias network fed 10 uA on its own supply source, as in the top level, so the
* compensation replica carries its own current at every corner and a bench can tell the
* array's supply current from the bias network's.
.include ../spice/ermhold_bias.spice
vsup_vbp vdd_vbp vdd 0
ven_vbp en_vbp 0 {vdd}
iibias_vbp vdd_vbp ibias_vbp 10u
xbias_vbp ibias_vbp en_vbp vbp vbpc_vbp vbn_vbp vbnc_vbp vbn1_vbp vbnc1_vbp vcm1_vbp vbcm1_vbp vbcm2_vbp vdd_vbp 0 ermhold_bias
cw_vbp_vbp vbp 0 30f
