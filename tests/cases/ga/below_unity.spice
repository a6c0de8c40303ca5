* an amplifier whose gain never reaches 0 dB
.subckt fc_ota vdd vss inp inn out ibias
gin vss out inp inn 1u
rout out vss 100k
rbias ibias vss 10k
.ends fc_ota
