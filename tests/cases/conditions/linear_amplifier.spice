* Amplifier stand-in: a gain of 100 from the input pair, and 250 uA drawn from vdd
.subckt fc_ota vdd vss inp inn out ibias
eamp out vss inp inn 100
idraw vdd vss 250u
rbias ibias vss 10k
.ends fc_ota
