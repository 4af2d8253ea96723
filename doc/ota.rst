OTAs and common-mode feedback
=============================

Design
------

Both integrators use the same folded-cascode OTA (``spice/ota1.spice`` and
``spice/ota2.spice``). The PMOS input pair works with its gates at vcmi (about
0.2 V), so at ss_cold and 1.62 V the tail still keeps 0.27 V across it. The pair
folds into long NMOS sinks, and NMOS and PMOS cascodes give the output its gain.
The outputs sit at vocm (0.9 V) and swing 0.55 to 1.25 V per side at 1.62 V.

Every current is a copy of the 10 uA that the bias block sinks from ``ibias``.
The OTA holds its own diode there, made of two pfet units. We build each ratio
from one unit device repeated with ``m`` rather than from ``nf``, because the kit
model shifts the threshold with the total width of a device. A sink made as one
device with seven times the fingers of its diode carries 10 to 16 % more than
seven times the diode current, which is more than the common-mode loop can absorb.
Each repeated unit also sets the kit's ``mult`` to the same count, so its mismatch
draw shrinks with the total area as it would for separate devices, and the
simulator evaluates the unit once.

ota1 is sized for noise. Its input devices are 200/0.75 (150 um^2 each) in
moderate inversion, and its sinks are 6/8 units at about 0.3 V of overdrive. The
sink gm is 0.55 of the pair's rather than 0.4, because a larger overdrive would
cost the lower end of the output swing. ota2 is the same circuit at half the
current with smaller devices.

The common mode is controlled by a small PMOS pair with its own tail. One side
(gate ``cmfb``) feeds equal currents into the two fold nodes, and the other side
(gate ``cmref``) dumps its current to vss. Raising cmfb moves current away from
the fold nodes, so the output common mode falls, which is the sign the SC CMFB
needs. The cmref side is twice the cmfb device, so the output common mode is at
vocm when cmfb equals cmref. This pair lets cmfb and cmref sit near 0.15 V, so
their switches in the CMFB are plain nfets. cmref comes from two sink units
held in triode by 15 uA, a node of a few kOhm that recharges the refresh
capacitors in well under 10 ns.

::

                  vdd                               vdd
                   |                                 |
    ibias --| xmtail m=16 (80 uA)      ibias --| xmloadp m=5 (25 uA)
                   |                                 |
                  tail                             loadp
                /      \                             |
   inp --| xminp        xminn |-- inn       vbpc --| xmpcascp
             |             |                         |
           foldn         foldp                     outp
             |             |                         |
      xmsinkn m=7    xmsinkp m=7            vbnc --| xmcascp
             |             |                         |
            vss           vss                      foldp

    vdd -- xmcmtail m=4 (20 uA) -- cmtail
    cmtail -- xmcmp (gate cmfb) --> foldp
    cmtail -- xmcmn (gate cmfb) --> foldn
    cmtail -- xmcmref m=2 (gate cmref) --> vss

Only the outp branch of the cascodes and loads is drawn, and the outn branch
mirrors it on foldn. The input on ``inp`` drives ``foldn``, whose cascode is ``outn``, so
outp - outn = A (inp - inn). The integrators connect ``inp`` to the negative
summing node.

Common-mode feedback
--------------------

``spice/cmfb.spice`` serves both integrators. One 250 fF sense capacitor per side
runs from each output to cmfb. One refresh capacitor per side is charged between
vocm and cmref on ph1d and placed between the output and cmfb on ph2. The
output-side switches (vocm and the outputs, 0.55 to 1.25 V) are the bootstrapped
``boot_switch`` with the low-impedance node on ``in``. The cmfb and cmref sides
are minimum nfets, which leave about 0.3 fC each on cmfb. The capacitors face cmfb
with their top plates to keep the parasitic on the floating node small.

Between ph1d and ph2 both plates of a refresh capacitor float. With nothing but
junctions to ground, the bootstrapped switches' feedthrough would throw the pair
by most of a volt and pull the top plate below ground, where the off cmfb-side
nfets start to conduct and the refresh charge is lost. So each bottom plate
carries a 4/3 pfet gate to vdd (about 100 fF, inverted over most of the output
range), which keeps the top plate above -0.35 V. ph1d lasts only 40 to 60 ns,
and ota2's cmref, 5 uA into one triode device, does not recover from the refresh
pair's charge in that time at ss_cold, so ota2 holds cmref on about 0.8 pF of pfet
gate.

In steady state the refresh capacitors hold vocm - cmref, so cmfb settles at
cmref plus the output common-mode error. A transient of ota1 with the CMFB and a
switched Cs, started with cmfb 0.4 V off, settles the output common mode to
0.907 to 0.924 V within about 3 us at all four corners. The same run with ota2
and the second integrator's capacitors settles to 0.899 (ss_cold) and 0.912 V (tt).

Ports
-----

==========  =========  ================================================
Port        Direction  Level and use
==========  =========  ================================================
vdd, vss    supply     1.62 to 1.98 V
inp, inn    input      vcmi (about 0.2 V)
outp, outn  output     vocm (0.9 V), 0.55 to 1.25 V per side
cmfb        input      0.13 to 0.23 V, raising it lowers the output CM
cmref       output     0.13 to 0.20 V, the cmfb level that puts the CM at vocm
ibias       input      10 uA sunk by the bias block, about vdd - 1.2 V
==========  =========  ================================================

Operating point
---------------

ota1 at tt (1.8 V, 27 C) and ss_cold (1.62 V, -40 C), from an operating point
with the summing nodes at 0.2 V and the output common mode servoed. Unit devices
are listed per unit.

==================  =======  ========  ======================  =======================
Device              Id (uA)  gm (uS)   Vds / Vdsat (V), tt     Vds / Vdsat (V), ss_cold
==================  =======  ========  ======================  =======================
tail (unit of 16)   4.95     47.9      0.58 / 0.175            0.27 / 0.153
input pair          39.6     647       0.86 / 0.079            1.04 / 0.067
sink (unit of 7)    9.76     53.6      0.36 / 0.294            0.31 / 0.229
nfet cascode        24.6     465       0.56 / 0.078            0.60 / 0.061
pfet cascode        24.6     392       0.53 / 0.092            0.45 / 0.080
load (unit of 5)    4.91     47.4      0.35 / 0.175            0.26 / 0.153
cm pair, cmfb side  4.13     57.0      0.92 / 0.113            1.04 / 0.099
==================  =======  ========  ======================  =======================

ota1 draws 198 uA at tt including its 10 uA bias input, and ota2 93 uA.

Testbenches
-----------

``benches/ota1_ac.sp`` and ``benches/ota2_ac.sp`` load the OTA as its integrator
does in each phase, with kit MIM capacitors and estimated wire loads. In the
integration phase (ph2) the summing node carries Cs to the reference and the
outputs carry both CMFB pairs. In the hold phase (ph1) the summing node has only
Cint and its parasitics, and the outputs carry the next stage (Cs2 for ota1, the
comparator inputs for ota2) and the sense pair. The loops are broken with Tian's
two-run injection, differentially at the gates and single-ended at the cmfb pin.

The summing nodes and cmfb have no DC path in the switched circuit, so 1 TH
chokes from bench sources set them. The sources hold the summing nodes at vcmi
with the differential output nulled, and cmfb at cmref plus the output
common-mode error, which is where the SC CMFB settles. The chokes open these
servo loops below 0.1 Hz.

The benches print the worse of the two phases as ``dc_gain_db``,
``phase_margin_deg`` and ``cm_phase_margin_deg``. ``ugf_mhz`` is the crossover
of the loop gain in the integration phase, and ``tail_vds_over_vdsat`` comes from
the operating point. ota1 also prints its input-referred noise from .noise, as
estimates: the white part is the density at 1 MHz times 10 kHz, and the flicker
part is the rest of the integral from 1 Hz to 10 kHz.

Results
-------

Schematic figures from ``signoff sim signoff/dev_ota.toml BENCH --corner CORNER``.

=============  ==============================  ========  ========  ========  ========
Bench          Figure                          tt        ss_hot    ss_cold   ff_cold
=============  ==============================  ========  ========  ========  ========
ota1_ac        dc_gain_db                      75.2      74.8      77.1      74.3
ota1_ac        phase_margin_deg                71.7      74.1      70.6      67.3
ota1_ac        phase margin, integration       77.6      79.6      77.1      73.9
ota1_ac        cm_phase_margin_deg             90.5      91.8      96.6      89.4
ota1_ac        ugf_mhz                         39.5      32.3      43.6      51.5
ota1_ac        tail_vds_over_vdsat             3.31      2.52      1.76      4.34
ota1_ac        output_cm_v                     0.917     0.914     0.905     0.921
ota1_ac        noise_white_vrms2_est           1.66e-12  2.21e-12  1.04e-12  1.08e-12
ota1_ac        noise_flicker_vrms2_est         5.57e-11  6.26e-11  4.27e-11  4.46e-11
ota2_ac        dc_gain_db                      72.1      71.6      73.3      71.5
ota2_ac        phase_margin_deg                74.6      76.1      74.0      71.8
ota2_ac        cm_phase_margin_deg             87.4      89.3      90.7      85.5
ota2_ac        ugf_mhz                         22.3      17.5      23.9      30.5
ota2_ac        tail_vds_over_vdsat             3.29      2.51      1.76      4.29
=============  ==============================  ========  ========  ========  ========

The hold phase sets every phase margin, because its feedback factor is higher and
its load lighter. A 30-sample mismatch run of ota1_ac at tt keeps the phase
margin between 71.4 and 72.0 degrees and the DC gain between 73.9 and 75.4 dB.

Scratch transients of ota1 in the integration phase give these schematic
figures. The output slews up at 20.0 V/us at tt and 16.8 V/us at ss_hot for a
full-scale reference step, and down faster. The incremental gain at 1.62 V stays
at 69 dB (ss_cold) and 52 dB (ss_hot) with 0.35 V of swing on each side, and at
58 dB at ss_hot with 0.3 V.

Open points
-----------

The flicker estimate of ota1 is 6.3e-11 V^2 at ss_hot, about twice the
0.3e-10 V^2 in the noise budget. At ss_hot it splits into the input pair (44 %),
the sinks (32 %), the loads (14 %) and the common-mode pair (5 %). Sinks of 9/12
units with 11/2.75 pfet units brought it down only to 4.7e-11 and cost 8 degrees of margin at ff_cold
through the extra fold-node capacitance, so we kept 6/8. The next steps are a
larger input pair or chopping.

The output common mode sits 5 to 25 mV above vocm from the systematic offset of
the common-mode pair, and its mismatch spread is 26 mV (one sigma) at tt. That
spread comes out of the output swing.
