* A capacitor value with a trailing letter that is no scale suffix; ngspice would drop the letter, the reader refuses it
.subckt units a b c vss
X1 a b vss vss sg13_lv_nmos w=1u
+ l=1u ng=1
C1 a vss 1.5f
C2 a b 250a
C3 b
+ vss 0.002p
C4 a vss 1e-15x
c5 a c 2e-9U
C6 c vss 3F
C7 c c 5f
.ends units
.end
