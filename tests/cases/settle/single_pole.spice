* Follower stand-in: the doublet stand-in without its lag-lead section
.subckt fc_ota vdd vss inp inn out ibias
gin vss first inp inn 1m
rfirst first vss 1meg
cfirst first vss 1.6p
eout out vss first vss 1
rbias ibias vss 10k
.ends fc_ota
