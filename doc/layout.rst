Layout of the drawn core
========================

Design
------

The drawn core is the first integrator, integrator1, with ota1 as its own cell. It is built by
``layout/core.tcl``, a Magic script that places the kit's device generators
(``sky130::sky130_fd_pr__*_draw``, through ``magic::gencell_makecell``) and draws
every wire itself. ``make layout`` runs it and writes GDS into ``build/layout``.
Nothing drawn is committed. ``make plots`` draws the pictures below from that GDS
with ``scripts/plot_layout.py``.

Every transistor is one generator device with its own guard ring, so each well
and each patch of substrate is tied inside the cell. The generator places the
contacted stripes of a device at a pitch of l + 0.29 um with a metal1 pad on
each end of every gate, and the left side of the ring carries metal1. Fingers
of 0.15 um are the exception. With more than one of them the pitch is 0.48 um
and each gate has a single pad, on the bottom for even fingers and on the top
for odd ones, whatever the generator is asked for. We wire
each device from two lists, one net for each stripe and one connection for each
gate (the top pad row, the bottom pad row, or a metal1 tie to a neighbouring
stripe for a dummy or a diode).

Devices of one row of the floorplan share a band. Each net in a band has its
own metal2 track at one height, reached from the stripes and pads by via1. The
tracks run left to metal3 trunks in a channel beside the cell, one trunk a net,
and every net is labelled on its trunk, ports and inner nets alike. Since no two
nets share a height in a band and no two share a trunk, a short can only come
from a via, and the script places a via only where a stripe, pad or ring meets
its own net.

ota1
----

ota1 is 137 by 109 um (14,902 um^2 of bounding box) with its three choppers.

.. image:: ota1_layout.png

The cell is mirror-symmetric about a vertical axis through the middle of the sink rows. Each
device that serves one side (a cascode or a chopper device) is drawn left of the axis for the
p side and flipped about the axis for the n side, and the devices that serve both sides (the
mirror row, the input pair, the common-mode pair and the sink rows) are centred on it. The p
nets take trunks at the left edge, a quiet net between every two of them, and each n net takes
the mirror of its p net's slot at the right edge. A p track and its n twin then lie at the same
height and run the same length. chop runs down the axis on metal3 and chopb on both sides of
it, 0.8 um away. A vss trunk lies beyond each chopb trunk, and inp and inn lie beyond those.
All six run up to the top edge, where integrator1 takes them into its channel, so the two
summing nodes also reach the channel as mirror images.

The bands, from the top:

===================  ===================================================================
Band                 Devices
===================  ===================================================================
pfet mirrors         28 units of 8/2 (tail, loadp, loadn, diode) centred on the axis and
                     10 (cmtail, sink, cascode and cmref sources) to its right, on ibias
vbpc diode           3/2
pfet cascodes        a 6-finger device of 10/0.5 on each side, and the load chopper between
                     them, a 4-finger device of 6/0.15 for each cascode source
nfet cascodes        a 4-finger device of 5/0.5 on each side, and the output chopper
                     between them, a 4-finger device of 3/0.2 for each cascode source
input chopper        a 4-finger device of 3/0.2 for each input pin, with a vss track below
                     that keeps the chop tracks away from the pair's gate track
input pair           22 fingers of 20/0.75 in a well on the tail, on the axis
common-mode pair     10 fingers of 5/1 in a well on cmtail, on the axis
vbnc diode           1/6
sinks                three rows of six two-finger units of 3/8 on vbn, on the axis
===================  ===================================================================

Each chopper device holds a straight switch (fingers 0 and 1) and a crossed one (fingers 2 and
3). The input and output choppers switch straight on chopb and the load chopper on chop, as in
the schematic. Below 0.26 um the kit gives each finger one gate pad, even fingers below and odd
ones above, so every chopper has a chop and a chopb track on both sides, chop the nearer one.
The chop tracks of a band span both devices and cross the axis, where chop meets its trunk by
a via and chopb meets both of its own.

A crossed switch connects a node of one side to a node of the other, so the crossed nets
(foldp and foldn at the output chopper, loadp and loadn at the load chopper, gatep and gaten
at the input chopper) must cross the axis, and a net and its twin cannot share a height. Each
such pair is placed on either side of a mirrored track at equal distances, for example foldp
0.6 um above the cascode-source tracks of the output chopper and foldn 0.6 um below them, so
that each sees the same neighbours as its twin. The pair's drains and gates and the loads in
the mirror row are drawn the same way.

The input pair is five two-finger units a side in the order ABBAABBAAB (A is xminp, B is
xminn), which is its own mirror image with the sides exchanged, so the two centroids are a
fifth of a unit apart. inp takes the top gate pads and inn the bottom ones. The first pfet row
holds its drains in the order loadp, tail x4, loadn x2, diode, loadp x2, tail x4, loadn, which
is its own mirror image with loadp and loadn exchanged. The common-mode pair's foldp and foldn
stripes mirror each other and share one track height.

The extracted couplings of every chopper node and its twin to chop, to chopb and to each
other agree within 0.025 fF (tt netlist):

===============  ==============  ==============  ==========
Nodes            chop (fF)       chopb (fF)      Between
===============  ==============  ==============  ==========
gatep, gaten     0.185, 0.183    0.229, 0.228    1.641
foldp, foldn     0.178, 0.177    0.216, 0.216    1.243
cascsp, cascsn   0.131, 0.131    0.149, 0.150    0.046
loadp, loadn     0.275, 0.268    0.364, 0.350    0.341
lcascp, lcascn   0.217, 0.217    0.220, 0.220    0.087
sump, sumn       0.470, 0.447    0.874, 0.865    7.573
===============  ==============  ==============  ==========

The quiet slots of the left edge have no twins on the right, so the two sides still differ in
what lies beside their trunks (foldp carries 104 fF and foldn 96 fF, mostly to vss).
``python3 scripts/chopper_couplings.py EXTRACTED_OTA1`` lists these couplings pair by pair
from an extracted ota1. On the earlier drawing, a column of devices wired from one trunk on
its left, outn coupled 0.95 fF more to chop than outp, outp 0.38 fF more to chopb and gatep
0.053 fF more to chop, which together set its chopped residual with the drawn ota1 in the
schematic first integrator (doc/failures.rst).

The mirror rows, the sink rows, the input pair and the common-mode pair each end
in a dummy finger whose gate is tied to the end stripe. The stripes on both
sides of a dummy carry the same net, so LVS drops it. The ends of the first
pfet row are the drains of loadp and loadn, and those of the second are vbnc
and cmref, so their dummies sit on those nodes. The cascodes have no dummies.

The fold nodes and the outputs sit a quiet net (vss, the tail or a bias) away from
their twins in every band and in the channel. With the fold tracks side by side, 31 fF
coupled foldp to foldn, which the differential loop sees twice, and separating them gained
a degree of phase margin at ff_cold. Each fold node carries 96 to 104 fF of wiring, mostly
to vss and the tail along the sink rows, against 20 fF in the first estimate.

Capacitor arrays
----------------

Cs1 (four 250 fF units a side) and Cint1 (sixteen a side) are cells of their own
(``cs1_array`` and ``cint1_array``), each with its units in columns in the order
PNNP (repeated for Cint1), so the two sides share a centroid in both directions,
inside a ring of dummy units. Every unit is the generator's
sky130_fd_pr__cap_mim_m3_1 of 11.03 by 11.03 um.

A column's bottom plates (metal3) are gathered by a wire in the gap on its right,
and its top plates (metal4) by a wire in the gap on its left, each through a
short stub from every unit. The p side's wires run up to buses above the array
and the n side's run down to buses below it, so no wire crosses another of the
same layer. Each dummy has its top plate shorted to its bottom plate and meets a
metal2 loop, labelled vss, beside its MIM. The columns are 2.2 um apart and the
rows 1.2 um, which the MIM's 1.34 um spacing to unrelated metal3 sets.

=============  ==========================  ===========================  =====================
Cell           Ports (top plate first)     Units                        Outline
=============  ==========================  ===========================  =====================
cs1_array      topp botp, topn botn, vss   4 + 4, 16 dummies            88 by 56 um
cint1_array    sump outp, sumn outn, vss   16 + 16, 28 dummies          149 by 81 um
=============  ==========================  ===========================  =====================

Switches, hold capacitors and common-mode feedback
--------------------------------------------------

The parts of integrator1 whose netlist is settled are drawn as cells of their
own and placed in integrator1 as they are. Their devices are small,
so each is drawn with its bottom gate pads left off. Its stripes and ring then
run down on metal1 to tracks below the band and its gate runs up to tracks above
it, past the ring, which carries no metal1 there.

Each row of small devices is placed from the devices' own widths, so a wider
device pushes its neighbours along instead of overlapping them, and the first track
on either side of a band lies just outside the tallest ring in it (4.2 um from the
band's centre for a 5.33 um nfet). Every nfet of these cells that is wider than
0.42 um is 0.2 um long.

A cell that holds another meets the inner cell's port trunks, which span the
whole inner cell, at heights where the inner cell has no metal2 of its own. In a
bootstrapped switch those are its pfet band (9.6 to 12.6 um above its origin)
and its nfet band (-2.4 to 1.2 um).

===========  ========================================================  ============
Cell         Contents                                                  Outline
===========  ========================================================  ============
boot_switch  the bootstrapped switch (8 nfets, 4 pfets, the 250 fF     32 by 37 um
             bootstrap unit)
cmfb         four boot_switch cells, the sense and refresh units, the  142 by 73 um
             four cmfb-side nfets and the two 4/3 pfets on the
             refresh bottom plates
hold         the two 140/10 hold capacitors, each as two 7-finger      154 by 38 um
             devices crossed between two bands, and the hold switches
switches     S2, the vrefn, summing and test switches, and the two     82 by 56 um
             bootstrapped vrefp switches
===========  ========================================================  ============

The two pfets of a bootstrapped switch whose body is the top plate sit in a
well of their own on that node.

Input network
-------------

The input network is one cell, ``input_network``, 145 by 102 um. It holds S1
(two 32/0.2 lvt switches of four fingers), the two slope drivers with their
low-level sensors and strong pull-downs, the bias diode (eight 1/1 fingers on
idrv), the s1off gate (the NAND of donep, donen and testoff and three
inverters) and the enable logic (ph1n, testn, isolate, sample, teston and
testoff). Its small nfets share one band and its pfets the band above, each
pfet in its own well on vdd, wired like the small cells above. S1 sits in a
pair below the nfets, s1p above s1n, stacked so that the plate and input tracks
of one switch never cross the gate fingers of the other. Each switch's plate
track lies on its side away from the other switch, and the gap between the two
holds only the gate tracks. The fingers have pads on both ends, so each
gate net takes the odd pads up to a track just above its switch and the even pads
down to one just below it.

The two drivers are drawn from one device list, and their devices alternate p
and n along each row, so gatep and gaten reach the same places. The drivers sit at
the near end of both rows, beside S1, and the enable and s1off logic follows them.
The nets that stay inside the cell (the two gates, each driver's sensor, strong
pull-down and done nodes, the s1off chain) take their trunks among their own vias
on a free 0.8 um slot, while the port trunks stay at the cell's edge. The
extraction gives 27.1 fF of wiring on gatep and 28.1 fF on gaten, with 3.6 fF between
them, and 14 fF on each sensor node. Over S1 a vss track runs between each plate's
track and its input's, and the port trunks of topp, inp, topn and inn have empty
slots between them, so each Cs1 top plate couples 8.5 to 9.2 fF to its input, where
side-by-side trunks gave 16 fF.

The first drawing ran every net to a trunk at the cell's edge and put a vss shield
on each side of the gate tracks. That gave 75 and 79 fF on the gates and 53 and 60
fF on the sensor nodes, whose weak pull-up then tripped late. The gates of the
extracted core fell at half the schematic's rate and took 180 ns at ss_hot from the
start of the fall to s1off. With the present drawing the fall takes 76 ns there
(``signoff sim signoff/integrator1.toml injection --corner ss_hot``).

The cell meets the rest of integrator1 only through its port trunks:

=====================  ===========================================
Ports                  Meet
=====================  ===========================================
inp, inn               integrator1's inputs (S1 drains)
topp, topn             Cs1 top plates, reference and test switches
isolate                hold switches
teston                 test switches
ph1, ph1d, test        clocks and test pin
idrv, s1off            driver bias and the s1off output
vdd, vss               supplies
=====================  ===========================================

integrator1 places it by its right edge, so a new version of any width or
height, with the same ports, takes its place without moving anything else.

integrator1
-----------

integrator1 is 607 by 249 um (151,399 um^2 of bounding box).

.. image:: integrator1_layout.png

Its cells stand in two rows around a routing channel:

=====  ===============================================================
Row    Cells from the left, with their left edges
=====  ===============================================================
upper  input_network (right edge at 104 um), cs1_array (112), switches
       (206), hold (297.5)
lower  cint1_array (116), ota1 (272), cmfb (412)
=====  ===============================================================

Each net of the top cell has a metal2 track of its own height in the channel.
The port trunks of the cells continue on metal3 into the channel, down from the
upper row and up from the lower one, and end on their net's track with a via2.
The arrays have no trunks. Their near buses (the n side of cs1_array, the p side
of cint1_array) drop straight into the channel, and their far buses are led
round the array's left end, the bottom plate's on metal3 and the top plate's on
metal4. On cs1_array the near buses also run round the right end, as open
stubs that mirror the far route, so that both sides of Cs1 carry the same
wiring (see "Matching the two halves" below). Each array's dummies reach vss through a metal3 drop from a corner
dummy. Since no two tracks share a height, two drops of different nets that
overlap are the only possible short, and the script stops with an error if the
placement makes one.

vss and vdd have 2 um tracks at the bottom and the top of the channel. A vss
shield track runs the length of the channel on both sides of each differential
net (topp, topn, botp, botn, sump, sumn, outp, outn, holdp, holdn) and of cmfb,
and a metal3 spine at the left end ties the shields to vss. Without the shields
the neighbouring tracks coupled 22 fF from topp to topn, 24 fF from sump to
sumn and 41 fF from outp to outn. With them the figures are 8, 14 and 21 fF,
most of which now comes from inside the cells.

Every port of integrator1 is labelled on its track at the track's left end.
ph1db and ph2b are not used inside integrator1 and have a short labelled track
each.

Matching the two halves
-----------------------

With ota1 chopped, the first integrator's residual offset at nominal devices
comes almost entirely from differences between the wiring of the two halves.
On the extracted netlist of the earlier drawing, setting every extracted
coupling to the mean of itself and its mirror (topp to vss beside topn to vss,
sump to topn beside sumn to topp) took the residual from -348 uV to +0.5 uV at
tt. So the rule for this cell is that each net of one half must see the same
wiring as its twin, net for net, and not only the same total.

How much a difference costs depends strongly on the net it couples to. These
are the sensitivities we measured by putting one difference at a time into the
extracted netlist (design runs, offset_chop deck at tt):

=================================================  =====================  ====================
Coupling                                           Offset per fF of       Why
                                                   difference
=================================================  =====================  ====================
S1 gate to its own Cs1 top plate (gatep-topp)      about 840 uV           adds to S1's overlap
                                                                          charge
summing node to ph1d (sump-ph1d)                   about 620 uV           sump floats while
                                                                          ph1d falls
hold node to isolate (holdp-isolate)               about 160 uV           isolate falls while
                                                                          the hold node sets
                                                                          the sample
Cs1 bottom plate to a quiet net                    15 uV                  charge sharing with
                                                                          the summing node
Cs1 top plate to a quiet net                       11 uV                  share of S1's charge
summing node or output to a quiet net              under 1 uV             no net charge per
                                                                          cycle
=================================================  =====================  ====================

A quiet net here is any net that does not move while the half is sampled
(vss, vdd, vcmi, vcm, cmref, and teston outside test mode), and couplings to
different quiet nets add up. So a top plate may couple to vss on one side and
to vdd on the other, but a clock must couple equally to both halves within a
few hundredths of a fF.

The drawing follows from that:

- In every cell with trunks on one side (switches, hold, cmfb, input_network)
  the trunks and track heights of twin nets are placed in mirror order about a
  quiet net, for example sump, holdp, botp, topp, vrefn, topn, botn, holdn,
  sumn in the switches, so that each net has its own half's nets or a quiet net
  beside it wherever its twin does.
- Twin tracks are drawn over one span, from the further of the two trunks to
  the further of the two vias, so both cross the same trunks and pass the same
  devices. The exception is the input network's plate tracks, whose extra
  length would pass the S1 gate tracks.
- Clock trunks lie 6 to 7 um from the nearest summing-node or output trunk,
  and isolate runs midway between the two hold trunks.
- The CMFB cell's output and refresh-plate tracks lie in the lower half of the
  switch band under a vss track, where they cross only stripes and no gate
  pads.
- Cs1's near plates have open stubs that mirror the far route. Cint1 needs
  none, because its plates are the summing nodes and the outputs.
- ota1 has vss shields in the right-edge slots that mirror vss and tail on its
  left edge.

``python3 scripts/half_couplings.py EXTRACTED --top 20`` lists every coupling of
a half-circuit net beside its twin's, largest difference first, and marks the
ones to clock-driven nets. On the present drawing the largest clock-related
differences are dp to ph2 (1.9 fF, about 6 uV per fF), the refresh bottom plates
to ph2 (0.56 fF) and the S1 drivers' inner nodes, and the largest to the
summing nodes are under 0.04 fF.

The residual with nominal devices on the present drawing (design runs,
``signoff sim signoff/integrator1.toml offset_chop --corner CORNER``, extracted):

===========  ==========  ==========  ==========  ==========
Drawing      tt          ss_hot      ss_cold     ff_cold
===========  ==========  ==========  ==========  ==========
earlier      -348 uV     -253 uV     -192 uV     -467 uV
present      -29.6 uV    -40.8 uV    +1.0 uV     -35.7 uV
===========  ==========  ==========  ==========  ==========

The earlier figures are from the CI run of a18357f. With chop_en low the present
drawing reads -8.9 uV at tt and -22.0 uV at ff_cold, against -239 and -332 uV
on the earlier one.

Wire loads
----------

A drawn block's schematic carries no estimated wire loads, because LVS refuses
ideal capacitors and the extraction gives the real ones. So
``spice/integrator1.spice``, ``spice/boot_switch.spice`` and
``spice/cmfb.spice`` have none. The second integrator is not drawn and uses
the same bootstrapped switch and CMFB, so ``spice/integrator2.spice`` keeps the
estimate on cmfb (10 fF), a net it can reach. The internal-node estimates of
those two cells are dropped there: 3 fF on each bootstrapped gate and 2 fF on
each bootstrap top plate, 3 fF on each refresh top plate and 5 fF on each
refresh bottom plate.

Verification
------------

``signoff run signoff/integrator1.toml --only drc,lvs,pex`` passes for ota1 and
for integrator1, which contains every other cell. It finds zero DRC errors in
the kit's KLayout deck and in Magic's full rules, and LVS of the flattened
layout matches ``spice/integrator1.spice``. The run takes about 35 s.

The rows of ota1 on the extracted netlist of the first drawing, before the choppers
(``signoff sim signoff/integrator1.toml ota1_ac --corner CORNER``), next to the
schematic figures with the earlier 20 fF estimate on each fold node, are below. The
README's regression table gives the extracted rows of the present drawing:

===============================  ==========  ==========  ==========  ==========  ===============
Figure                           tt          ss_hot      ss_cold     ff_cold     schematic range
===============================  ==========  ==========  ==========  ==========  ===============
dc_gain_db                       75.2        74.8        77.0        74.4        74.3 to 77.1
phase_margin_deg (hold)          69.7        72.0        68.7        65.5        67.3 to 74.1
phase margin, integration        76.0        78.0        75.4        72.3        73.9 to 79.6
cm_phase_margin_deg              92.2        93.2        97.7        91.4        89.4 to 96.6
cm phase margin, hold            94.5        95.9        102.6       93.5
ugf_mhz                          38.4        31.4        42.4        49.9        32.3 to 51.5
noise_white_vrms2_est            1.68e-12    2.23e-12    1.05e-12    1.09e-12
noise_flicker_vrms2_est          5.64e-11    6.33e-11    4.32e-11    4.53e-11
===============================  ==========  ==========  ==========  ==========  ===============

The noise figures are .noise estimates. The extraction carries capacitance only.
Signoff prints 891 fF as ota1's total wiring capacitance.

The injection testbench on the extracted integrator1
(``signoff sim signoff/integrator1.toml injection --corner tt``) gives a
deviation of 1,907 uV for the input network of the previous schematic (64/0.15
S1 and the replica), against 317 uV for its schematic with the same testbench,
and 1,895 uV for the input network as drawn before testoff was added to the
s1off gate. That figure has not been taken again for the present layout. The
sampled points drift upwards through the run by about 2.6 mV in the order they
are taken, and the fitted leakage changes sign. Two runs of the same extracted
netlist with ngspice alone locate the cause in the wiring capacitance. With
every extracted capacitor removed the deviation is 349 uV, and with only those
on gatep, gaten and the replica removed it is still 1,882 uV, so the gate
wiring is not the cause even though it slows the gate fall from 23 ns to 33 ns.
Which of the other nets carries the error has not been found yet.

The layout fault ``tests/faults/input_well_on_vdd.patch`` ties the input pair's
well to vdd, as the mirror and cascode wells are, instead of to the tail. The patched
layout is still free of DRC errors, and LVS catches it
(``signoff run signoff/integrator1.toml --only faults``).

Extracted integrator1
---------------------

Signoff prints 5,156 fF as integrator1's total wiring capacitance. On the nets
that had estimates in the schematic, the extraction gives (every extracted
capacitor that touches the net, in fF):

========  =========  ========  =================================================
Net       Extracted  Estimate  Largest parts
========  =========  ========  =================================================
gatep     27         5         vss 12, gaten 4, idrv 3
gaten     28         5         vss 16, gatep 4, xdrivern_inb 2
topp      179        8         vss 88, botp 58 (inside Cs1), inp 9
topn      181        8         vss 80, botn 61 (inside Cs1), inn 9
botp      130        5         topp 58, vss 56, holdp 8
botn      130        5         topn 61, vss 51, holdn 8
holdp     184        3         vdd 96 (inside the hold cell), vss 47, holdn 21
holdn     177        3         vdd 101, vss 36, holdp 21
sump      303        10        outp 196 (inside Cint1), vss 78, outn 9
sumn      313        10        outn 202 (inside Cint1), vss 81, outp 9
outp      462        20        sump 196, vss 161, refresh bottom plate 26
outn      466        20        sumn 202, vss 160, refresh bottom plate 26
========  =========  ========  =================================================

The coupling between the plates of an array (about 5% of Cs1 and of Cint1) lies
in parallel with the units, so the ratio of the two arrays hardly moves. With
the open stubs on Cs1, botp and botn carry 128 and 128 fF and topp and topn 176
and 178 fF. Cint1's far buses still put about 10 fF more on sumn than on sump,
which moves the offset by less than 5 uV.

Magic extracts every finger as a device of its own, so the extracted integrator1
has 330 transistors against the schematic's 173. With the earlier input
network (332 against 157) the injection testbench ran 2.3 times as long on the
extracted netlist as on the schematic (198 s against 88 s for the first 1.2 us
at tt, measured with ngspice alone on the two netlists).

Merged fingers
--------------

``make merged`` extracts integrator1 with ``signoff extract`` (which matches it against
the schematic first) into build/extracted, and ``scripts/merge_fingers.py`` writes
build/merged/integrator1.spice from it. Fingers of one transistor share gate, body,
model, length and width, and their drains and sources sit on the same two nets, so each
such group becomes one device with the widths summed and nf the number of fingers. The
junction area and perimeter of each net are summed from the fingers' own, on whichever
side of a finger the net was. The ten dummies whose four terminals are one net are left
out, as LVS leaves them out, and every capacitor and MIM unit is kept as Magic wrote it.
The result has 179 transistors. signoff matches it against the schematic (225 devices
and 22 ports) and prints the same 4,711 fF of wiring as for Magic's netlist, so its
``extracted`` key accepts it.

The same benches on the three netlists (design runs with ``signoff sim``, four to seven
simulations sharing the machine, whole-circuit decks at their landed setting of 5 ns,
reltol 2e-3 and bypass; the CI columns are the CI runs of a967073 and dff1b33):

=================================  ==================  ==================  ==================
Run                                Schematic core      Magic's netlist     Merged fingers
=================================  ==================  ==================  ==================
modulator_dc, tt: count, density   160, 0.625          159, 0.621          162, 0.633
  power, disturbed holds           0.617 mW, 6         0.627 mW, 2         0.626 mW, 1
  Newton iterations, seconds       237,998, 828        231,002, 1,203      222,602, 906
modulator_dc, ff_cold: count       160, 0.625          160, 0.625          162, 0.633
  power, disturbed holds           1.363 mW, 8         1.379 mW, 9         1.379 mW, 15
  Newton iterations, seconds       245,403, 884        260,267, 1,329      267,215, 1,075
injection at tt: deviation         11.6 uV (CI)        23.202 uV           23.202 uV
  S1 gates apart at S2 open        0.117 mV (CI)       0.271 mV            0.271 mV
  minutes                          16.4 (CI)           38.6                24.3
injection at ss_hot (CI)           17.0 uV             30.959 uV           20.932 uV
injection at ss_cold (CI)          11.5 uV             13.473 uV           15.252 uV
injection at ff_cold (CI)          30.0 uV             45.202 uV           42.11 uV
=================================  ==================  ==================  ==================

At tt the injection bench gives the same figures to the last digit on both extracted
netlists, and the same operating point, in 63 % of the time. At the other corners it does
not, because the kit shifts each transistor's threshold at a process corner by an amount
that it scales with the instance's width: the nfet's ``delvto`` is the corner's shift times
(0.035 · 7/w + 0.965), with w the whole width given on the line. A merged S1 of w = 32 and
nf = 4 takes 0.973 of the shift where each of Magic's 8 um fingers takes 0.996, and at tt
the shift is zero. So a device with nf is not the same as its fingers drawn apart at the
slow and fast corners, and the merged netlist is not used in either configuration. The
form that keeps the fingers' own width is one line with the finger's w and ``m`` (and the
kit's ``mult``) set to the finger count, which signoff's match also treats as parallel
devices; it has not been run. The whole circuit counts one to three ones apart between
Magic's netlist and the merged one at tt, where the two are the same circuit, which is the
scatter of the landed setting (doc/convergence.rst).
