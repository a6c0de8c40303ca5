* Devices only, as an extraction without parasitics
.subckt units a b c vss
X1 a b vss vss sg13_lv_nmos w=1u
+ l=1u ng=1
.ends units
.end
