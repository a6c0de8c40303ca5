* Follower stand-in: dominant pole at 99.5 kHz with a DC gain of 1000, then a lag-lead
* section with its pole at 4.99 MHz and its zero at 5.49 MHz
.subckt fc_ota vdd vss inp inn out ibias
gin vss first inp inn 1m
rfirst first vss 1meg
cfirst first vss 1.6p
ebuffer split vss first vss 1
rseries split second 1k
rshunt second shunt 10k
cshunt shunt vss 2.9p
eout out vss second vss 1
rbias ibias vss 10k
.ends fc_ota
