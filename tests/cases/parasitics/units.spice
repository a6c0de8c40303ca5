* Scale suffixes and continuation lines, a case for the parser's tests
* Hand sums: a = 1.5 + 0.25 + 1 + 2 = 4.75 fF, b = 0.25 + 2 = 2.25 fF, c = 2 + 3 = 5 fF,
* vss = 1.5 + 2 + 1 + 3 = 7.5 fF. C7 has both ends on c and adds nothing.
.subckt units a b c vss
X1 a b vss vss sg13_lv_nmos w=1u
+ l=1u ng=1
C1 a vss 1.5f
C2 a b 250a
C3 b
+ vss 0.002p
C4 a vss 1e-15
c5 a c 2e-9U
C6 c vss 3F
C7 c c 5f
.ends units
.end
