* Follower stand-in with a closed-loop time constant of 300 ns, unsettled at the end of
* each 1 us window
.subckt fc_ota vdd vss inp inn out ibias
gin vss first inp inn 1m
rfirst first vss 1meg
cfirst first vss 300p
eout out vss first vss 1
rbias ibias vss 10k
.ends fc_ota
