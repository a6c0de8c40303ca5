First sizing of fc_ota
======================

The first sizes of fc_ota were a first estimate worked out from the design budget by
calculation, with operating points of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` read from
single-device ngspice sweeps at the finger widths used here. They were not an output of the
sizing tool, whose characterisation, plan and genetic algorithm were not built then. After
the calculation, lengths, the mirror width and the two cascode bias diodes were adjusted over
about 25 candidate sizings, each run through the op and ac benches at tt, ss and ff by a
scratch script outside the repository that was not kept. Each change is given below with
its reason. The figures at the end are from ``signoff sim`` on the schematic of that sizing.
It stood in ``designs/fc_ota/sizes.toml`` until the design of the genetic algorithm
(``doc/ga_fc_ota.rst``) replaced it, and git keeps it in the history of that file.

Every gm/ID below is given with the corner it was read at (B2).

Input pair and tail
-------------------

GBW sets the tail current. With the 2 pF load and about 0.25 pF of device and wiring
capacitance at the output, the budget's target of 115 MHz at ss asks for

    gm_in = 2 pi x 115 MHz x 2.25 pF = 1.63 mS.

MIN1 and MIN2 are 16 fingers of 6 um at L = 1 um. At ss their gm/ID is 18.2 S/A, so
1.63 mS needs 90 uA in each device and a tail of about 180 uA. L = 1 um was chosen over
0.5 um because the input device sits in parallel with the source at the folding node (O4),
and its gm/gds rises from about 19 at 0.5 um to 32 at 1 um with 0.65 V across it.

The tail is 20 fingers of 4 um at L = 1 um, a copy of MB1 (one finger of 4 um at 1 um),
which takes the 10 uA reference. MTAIL runs at a lower drain voltage (0.29 V) than the
diode MB1 (0.35 V), so it carries 193 uA at tt rather than 200 uA, and 185 uA at ss.

Sources and the slew relation
-----------------------------

Each source current must be at least 1.2 ID5 (O1), so that one input device taking the whole
tail leaves 2 Isource - ID5 for the output branch:

    SR = min(ID5, 2 Isource - ID5) / CL.

With ID5 = 193 uA the sources need at least 232 uA. MSRC1 and MSRC2 are 22 fingers of 8 um
at L = 1 um, copies of MB3 (one finger of 8 um at 1 um). MB3 is fed by MB2, a copy of MB1
whose drain sits at 0.67 V against 0.35 V on MB1, so MB3 carries 11.5 uA at tt and each
source 243 uA, which is 1.26 ID5. The slew estimate is then 193 uA over 2.25 pF, 86 V/us, at
tt. The bench reads 66 to 73 V/us because the 20 % to 80 % window includes the start of
small-signal settling, and the budget's 55 V/us target leaves room for that.

The cascode branches carry Isource - ID5/2, about 146 uA at tt.

Output resistance and gain
--------------------------

The output resistance follows the corrected equation 6 (O4):

    Rout = gm2 rds2 (rds1 || rds_in) || gm3 rds3 rds4

with the paper's indices. At the tt operating point the PMOS side gives gm2 rds2 = 55.5
(MPC, 12 fingers of 10 um at 0.5 um) over gds1 + gds_in = 67 uS + 54 uS, 0.46 MOhm; the NMOS
side gives gm3 rds3 = 27.4 (MNC, 10 fingers of 10 um at 2 um) over gds4 = 58 uS, 0.47 MOhm.
With gm_in = 1.75 mS at tt the estimate is 52.2 dB, and the ac bench reads 53.4 dB. The
budget's 57 dB is not reached. The NMOS side limits the gain, as the plan expects, because
the NMOS gm rds of this kit stays between 18 and 30.

Mirror and cascode bias
-----------------------

In the wide-swing mirror, MNC1 and MNM1 sit in series under the gate voltage of MNM1, so
VGS of the mirror must cover the saturation voltages of both. In moderate inversion
(gm/ID above 12) VGS of these low-threshold devices is smaller than the two saturation
voltages together, and MNC1 fell into triode in the first runs, with the gain down to 47.6 dB
at tt. The mirror was therefore moved into strong inversion, 4 fingers of 3.5 um at
L = 1 um, gm/ID 7.4 at tt. The short length also keeps the mirror pole, set by the gate
area of MNM1 and MNM2, well above the GBW. A mirror at L = 3 um put that pole near 60 MHz
and cut GBW to 72 MHz.

The cascode gate voltages come from diodes at reduced W/L (O5):

- MB5 (PMOS, one finger of 1.33 um at 1 um, fed 10.4 uA by MB4) sets the PMOS cascode gate.
  Its W/L per microampere is 1/13 of that of MPC. A diode at a quarter of the cascode's W/L
  left the sources in triode, because in moderate inversion VGS grows only with the
  logarithm of the current density.
- MB7 (NMOS, one finger of 0.42 um at 1 um, fed 11.5 uA by MB6) sets the NMOS cascode gate,
  at about 1/9 of the W/L per microampere of MNC.

Both were chosen so that each device under a cascode keeps its vdss plus 50 mV at 0.6 V
output. The margins read from the op point are:

=========  ========  ========  ========
Device     tt        ss        ff
=========  ========  ========  ========
MSRC1      66 mV     64 mV     66 mV
MNM2       69 mV     87 mV     53 mV
=========  ========  ========  ========

MNM1, on the diode side of the mirror, has 48 mV at ff, 2 mV short of the 50 mV.

The bias branches draw the 10 uA reference and MB2, MB4 and MB6, about 43 uA in all at tt,
within the 50 uA budget.

Offset
------

The kit's threshold mismatch (3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos over the
square root of gate area) gives 0.56 mV from the pair, 0.91 mV from the mirror scaled by
gm_mirror/gm_in = 0.62, and 0.31 mV from the sources scaled by gm_source/gm_in = 1.33, about
1.1 mV together, plus about 0.5 mV from width and length mismatch. The op bench over 40
samples gives a sigma of 0.87 mV at tt and at ff.

Schematic figures
-----------------

From ``signoff sim signoff/fc_ota.toml BENCH --schematic --samples 0`` on this sizing,
without extraction:

======  =======  ========  =======  =========  =========  =======  ========
Corner  Gain     GBW       PM       Slew rise  Slew fall  Supply   Noise
        dB       MHz       deg      V/us       V/us       uA       nV/rtHz
======  =======  ========  =======  =========  =========  =======  ========
tt      53.39    120.4     63.5     71.0       66.4       529.6    9.75
ss      53.54    116.4     64.7     69.1       64.1       508.1    10.03
ff      53.22    123.3     61.4     72.7       68.3       551.5    9.46
sf      53.28    118.5     64.5     70.4       65.2       529.3    9.96
fs      53.52    122.0     62.2     71.3       67.4       529.8    9.53
ss_hot  43.78    75.7      61.6     49.4       56.1       502.5
ff_cold 55.81    156.8     62.6     83.2       69.9       569.4
======  =======  ========  =======  =========  =========  =======  ========

The gain misses the 54 dB row by 0.5 to 0.8 dB at every process corner, so the first sizing
did not meet the binding table. Every other binding row was met on the schematic. With the
output held at 0.45 V and 0.75 V (``ac_swing``) the gain falls to 47.0 to 51.0 dB, because
the NMOS cascode and mirror share only 0.45 V at the low end and the PMOS source and cascode
only 0.45 V at the high end.
