v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {fc_ota.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -70 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 70 0 0 {name=p2 lab=vss}
C {ipin.sym} -80 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} -80 0 0 0 {name=p4 lab=inn}
C {opin.sym} 80 0 0 0 {name=p5 lab=out}
C {ipin.sym} -80 20 0 0 {name=p6 lab=ibias}
