* Stand-in whose output never leaves its level
.subckt fc_ota vdd vss inp inn out ibias
vstuck out vss 0.6
rinput inp vss 1meg
rbias ibias vss 10k
.ends fc_ota
