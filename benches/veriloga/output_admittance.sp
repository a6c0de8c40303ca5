* fc_ota output admittance with the output held at the common mode
* The block's own output capacitance and its ibias voltage, for the Verilog-A model's constants.

xdut vdd vss inp inn out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vout out 0 dc {vcm} ac 1

.control
op
let ibias_v = v(ibias)
print ibias_v
ac dec 1 1meg 100meg
let admittance = -i(vout)
let cout_pf = imag(admittance) / (2 * pi * frequency) * 1e12
let cout_1mhz_pf = real(cout_pf[0])
let cout_100mhz_pf = real(cout_pf[2])
print cout_1mhz_pf
print cout_100mhz_pf
.endc
.end
