* vbp for benches that place the switch array without the top level
* The bias network fed 10 uA and enabled, as in the top level, so the compensation replica
* carries its own current at every corner.
.include ../spice/ermhold_bias.spice
iibias_vbp vdd ibias_vbp 10u
xbias_vbp ibias_vbp vdd vbp vbpc_vbp vbn_vbp vbnc_vbp vbn1_vbp vbnc1_vbp vcm1_vbp vbcm1_vbp vbcm2_vbp vdd 0 ermhold_bias
cw_vbp_vbp vbp 0 30f
