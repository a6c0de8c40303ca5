* Follower stand-in with one closed-loop pole of 1 meg x 20p / 1001 = 19.98 ns
.subckt fc_ota vdd vss inp inn out ibias
gin vss first inp inn 1m
rfirst first vss 1meg
cfirst first vss 20p
eout out vss first vss 1
rbias ibias vss 10k
.ends fc_ota
