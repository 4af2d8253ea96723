Layout of the drawn core
========================

Design
------

The drawn core is the first integrator with ota1 as its own cell. It is built by
``layout/core.tcl``, a Magic script that places the kit's device generators
(``sky130::sky130_fd_pr__*_draw``, through ``magic::gencell_makecell``) and draws
every wire itself. ``make layout`` runs it and writes GDS into ``build/layout``.
Nothing drawn is committed.

Every transistor is one generator device with its own guard ring, so each well
and each patch of substrate is tied inside the cell. The generator places the
contacted stripes of a device at a pitch of l + 0.29 um with a metal1 pad on
each end of every gate, and the left side of the ring carries metal1. We wire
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

ota1 is 133 by 88 um (11,676 um^2 of bounding box). The bands, from the top:

==================  ===================================================================
Band                Devices
==================  ===================================================================
pfet mirrors        28 units of 8/2 (tail, loadp, loadn, diode) and 10 (cmtail, sink,
                    cascode and cmref sources) on ibias, two rows around shared vdd sources
vbpc diode          3/2
pfet cascodes       two 6-finger devices of 10/0.5
nfet cascodes       two 4-finger devices of 5/0.5
input pair          22 fingers of 20/0.75 in a well on the tail, beside the common-mode
                    pair (10 fingers of 5/1 in a well on cmtail)
vbnc diode          1/6
sinks               three rows of six two-finger units of 3/8 on vbn
==================  ===================================================================

The input pair is five two-finger units a side in the order ABBAABBAAB (A is
xminp, B is xminn), so the two centroids are a fifth of a unit apart. inp takes
the top gate pads and inn the bottom ones. The first pfet row holds its drains
in the order loadp, tail x4, loadn x2, diode, loadp x2, tail x4, loadn, which
puts the tail's centroid in the middle and those of the loads within a fifth of
a drain stripe of it. The single-unit drains of loadp and loadn sit at the ends of the
row, because every inner drain serves two units. The sink rows interleave the
two sides' units with the vbn diode, the vbpc sink and the cmref sinks among
them.

The mirror rows, the sink rows, the input pair and the common-mode pair each end
in a dummy finger whose gate is tied to the end stripe. The stripes on both
sides of a dummy carry the same net, so LVS drops it. The ends of the first
pfet row are the drains of loadp and loadn, and those of the second are vbnc
and cmref, so their dummies sit on those nodes. The cascodes have no dummies.

The fold nodes and the outputs have their trunks next to the devices, and a
quiet net (vss, the tail or a bias) lies between the two sides in every band and
in the channel. With the fold tracks side by side, 31 fF coupled foldp to foldn,
which the differential loop sees twice. Separating them removed that coupling and
gained a degree of phase margin at ff_cold, and tracks of 0.2 um rather than
0.32 um (with the vias' own metal2 around each via) gained another 0.3 degree.
Each fold node now carries about 95 fF of wiring, mostly to vss and the tail
along the sink rows, against 20 fF in the first estimate, and each output about
16 fF.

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
own, ready to be placed when integrator1 is assembled. Their devices are small,
so each is drawn with its bottom gate pads left off. Its stripes and ring then
run down on metal1 to tracks below the band and its gate runs up to tracks above
it, past the ring, which carries no metal1 there.

A cell that holds another meets the inner cell's port trunks, which span the
whole inner cell, at heights where the inner cell has no metal2 of its own. In a
bootstrapped switch those are its pfet band (9.6 to 12.6 um above its origin)
and its nfet band (-2.4 to 1.2 um).

===========  ========================================================  ============
Cell         Contents                                                  Outline
===========  ========================================================  ============
boot_switch  the bootstrapped switch (8 nfets, 4 pfets, the 250 fF     32 by 36 um
             bootstrap unit)
cmfb         four boot_switch cells, the sense and refresh units, the  142 by 62 um
             four cmfb-side nfets
hold         the two 140/10 hold capacitors, each as two 7-finger      154 by 38 um
             devices crossed between two bands, and the hold switches
switches     S2, the vrefn, summing and test switches, and the two     82 by 53 um
             bootstrapped vrefp switches
===========  ========================================================  ============

The two pfets of a bootstrapped switch whose body is the top plate sit in a
well of their own on that node.

Verification
------------

``signoff run signoff/integrator1.toml --only drc,lvs,pex`` passes for ota1. It
finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, and
LVS matches. Signoff does not check the other cells yet, because they are not
listed cells. We ran Magic's full rules on each of them flattened and the kit's
KLayout deck on each GDS, and both found no errors. A Magic extraction of each,
compared by netgen with the kit's set-up file, matches its schematic
(``boot_switch``, ``cmfb``, or the lines of ``spice/integrator1.spice`` for
``hold`` and ``switches``). For that comparison the schematics' estimated wire
loads were dropped, and every label of a cell was made a pin, so netgen
reported the inner nets as pin errors and nothing else. For the arrays, the
extraction lists the expected units on the expected nets, with the dummies
shorted to vss.

The rows of ota1 on the extracted netlist
(``signoff sim signoff/integrator1.toml ota1_ac --corner CORNER``), next to the
schematic figures with the earlier 20 fF estimate on each fold node:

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

The layout fault ``tests/faults/input_well_on_vdd.patch`` ties the input pair's
well to vdd, as the mirror and cascode wells are, instead of to the tail. The patched
layout is still free of DRC errors, and LVS catches it
(``signoff run signoff/integrator1.toml --only faults``).

Not drawn yet
-------------

integrator1 is not assembled. Its input switches, slope drivers and s1off
replica are not drawn, because their netlist is still changing, and neither are
the inverters that make ph1n, testn, isolate, sample and teston. Until
integrator1 is assembled it has no layout in its configuration, the injection
rows run on its schematic, and the cells above are checked only by the runs
described here.

The bootstrapped switch keeps its estimated wire loads (cwgate, cwtop) and the
common-mode feedback keeps its own, because the second integrator, which is not
drawn, uses the same schematics. Once integrator1 is assembled, the drawn core's
copies need schematics without them, or LVS will refuse the ideal capacitors.
