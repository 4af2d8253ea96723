Design failures
===============

Each note gives what failed, why, and what fixed it. Every one was met in a
schematic simulation of this design.

Amplifiers and common-mode feedback
-----------------------------------

Mirror ratios made with fingers came out high.
  The kit model shifts the threshold with a device's total width, so a sink made
  with seven times the fingers of its diode carried 7.7 to 8.1 times the current.
  The common-mode pair ran out of range and the outputs fell to 0.33 V. Every ratio
  is now one unit device repeated with ``m`` (with the kit's ``mult`` set to the
  same count, so the mismatch scales with area), which gives 6.93.

The first CMFB transient settled at 0.80 V instead of 0.9 V.
  The test held the summing nodes with bench chokes that are open over a 4 us
  transient, so the summing-node common mode drifted. A real Cs switched between
  vcmi and the summing node gave 0.92 V, as the operating point predicts.

The thermal noise of ota1 was dominated by its sinks.
  Sized for gm alone, the sinks gave 1.6 times the pair's thermal noise at 0.57 of
  its gm. Their overdrive was raised to 0.3 V, the most the output swing allows.

Larger sinks for flicker cost phase margin.
  Sinks 2.25 times larger cut the flicker estimate from 6.3e-11 to 4.7e-11 V^2 but
  added fold-node capacitance, and the phase margin at ff_cold fell to 59.5 degrees.
  That sizing was dropped, so ota1's flicker estimate stays about twice its budget.

Noise figures went missing from the AC bench.
  The deck's save list dropped the noise vectors, and a single-frequency ``.noise``
  keeps no spectrum. The noise vectors are now saved and the white density is taken
  from a 1 to 10 MHz sweep.

Bias, clock, comparator and DAC logic
-------------------------------------

The clock non-overlap was too short.
  The first delay chains, four inverters with 0.5 um channels, gave 0.49 ns of
  non-overlap at ff_cold, and 1.2 um channels gave 1.79 ns. Channels of 1.5 um give
  2.68 ns at ff_cold and 6 ns at ss_hot.

The comparator had hysteresis.
  With the NAND SR latch directly on the StrongARM's output nodes, a +1 mV input
  resolved towards the previous bit, because each NAND input loads its node
  differently with the stored bit. An identical inverter between each StrongARM node
  and the latch removed it.

The first vocm divider was too weak.
  Two pfet diodes with their bodies at their own sources saw about 0.8 V against a
  threshold near 1.05 V at ss_cold, and the regulator's gate coupling pulled the
  midpoint 60 mV low. A two-nfet divider with a wider top device plus 0.5 pF
  replaced it.

The first vocm buffer moved with its load.
  A five-transistor amplifier in unity gain has an error of load current over input
  gm, so the 3.5 uA that the boot switches draw moved vocm by 20 mV at tt and 43 mV
  at ss_hot. A pass-device regulator holds vocm within 4 mV.

Long divider devices broke the operating point.
  20 um nfets in the vocm divider made the operating point fail at ss_hot and the
  ramp's first point fail at ss_cold. 10 um devices converge.

The bias core current was half its target.
  The first triode resistor (0.42/7) set 1.2 uA a branch instead of 2.5 uA. It was
  shortened to 0.42/4.4 and the vcmi triode device retuned to keep vcmi at 0.2 V.

First integrator and its input switches
---------------------------------------

The plan's S1 of 20/0.15 um reached a Sheu-Hu argument of only 1.6 at ss_cold.
  With 0.75 V on the input, the extrapolated V_HT there is 0.082 V, so a 25 ns fall
  is too fast for that width. S1 was widened to 64/0.15 um (doc/sheu_hu.rst).

A fall rate near the argument's limit gave about 96 uV at ff_cold.
  idrv rises 3.7 times from ss_hot to ff_cold and the signal-dependent error grows
  with U, as seen in transients of the sampling network alone. Halving the starving
  current brought ff_cold down in those runs, but lengthened the ss_hot fall to 46 ns
  and shortened ph2 there to 130 ns.

The injection error of the first cut was mostly numerical.
  The deck let ngspice take 2 ns steps, and the integration stepped over the S1
  turn-off, where the switch conductance falls by decades within one step. The error
  grew with U and had the smooth odd shape of a real distortion. A deck of S1, its
  driver, Cs1 and a hold capacitor gave 217 uV with 2 ns steps, 73 uV with 1 ns and
  5.4 uV with 0.25 ns, while a tighter reltol or trtol left 57 to 84 uV. The
  injection deck holds its step at 0.25 ns.

A fast fall above the turn-off window added injection.
  A clamp that pulled the gate quickly to vrefp plus one lvt threshold gave 94 uV at
  tt against 6.5 uV without it, through the clamp's weak-inversion tail, and a plain
  nfet clamp still added 5 to 7 uV. The driver has no fast segment above the window.

A strong pull-down that tripped early added injection.
  An S1 with 0.15 V on its input still moves charge well below its extrapolated
  turn-off level, and a fast fall from 0.6 V gave 143 uV at ss_hot. The sensor trips
  with the gate at 0.2 to 0.3 V.

OTA currents from the driver core broke ss_cold.
  With iota1 and iota2 taken from the core that no longer follows vdd, they reached
  16 uA at ss_cold, the first integrator's leakage rose fourfold and the output-based
  injection figure reached 697 uV while the plates showed 18 uV. The OTAs stay on the
  first core, and the new one serves idrv and vcmi alone.

A weak-inversion driver core followed vdd.
  Tried first for idrv, it gave 5.7 to 27.9 uA over 1.62 to 1.98 V at tt through
  channel-length modulation, so it was dropped for the stacked-diode triode gate.

Test mode opened S2 with the test switches.
  With both drivers' done outputs high in test mode, s1off stayed high and S2 opened
  44 ps after the test switches. s1off is now gated by the test enable, which puts
  S2 0.46 ns after them.

The offset deck's ph1d latch flipped within one time step.
  With 10 ns steps, mismatch sample 9 showed ph1d flipping inside a step and a 2 ns
  ph2 glitch. The offset deck holds its step at 2 ns, where one sample's offset came
  within 4 uV of 1 ns steps.

A shared vcmi carried one side's injection into the other.
  The slow ramp opens the two S1 switches up to 20 ns apart, and the first side's
  charge moved vcmi before the second side opened: 218 uV against 9 uV with an ideal
  vcmi. Each bottom plate now holds vcmi on its own 10 pF, cut from vcmi while S1
  opens.

Trapezoidal integration rang on the input nodes.
  At reltol 1e-3 the injection bench showed millivolt errors from trapezoidal
  ringing. The bench uses gear integration.

The default charge tolerance moved the sampled inputs by 0.3 mV.
  The injection and offset benches set chgtol to 1e-17 with tighter abstol and vntol,
  at the cost of run time.

The DAC level and the integrator leakage could not be told apart.
  With the comparator closing a first-order loop, the large-input points never
  changed DAC sign. The bench now drives alternating decisions into the real dac.

An input step during ph2 disturbed that cycle.
  The injection bench then stepped its input 20 ns into ph1, and later 1 ns after a
  rising clock edge. It now steps 200 ns after the edge, early enough in ph2 for the
  disturbance to settle before ph2 ends (see the last note under Layout).

The planned slower fall at ff_cold would have raised its injection error.
  The plan was to slow ff_cold relative to the other corners, because the deck of the
  switch alone had shown the deviation growing with U. On the extracted first
  integrator at ff_cold a quarter of today's starving current gave 39.4 uV against
  34.4, while half, twice and four times gave 28.7, 24.7 and 17.6 uV (design runs of
  1229efa). The residual is a step in the sign of the input, of -55 uV there, whose
  size follows the fall rate, and erf(B) is 0.9992 or more at every point and corner,
  so the single-switch Sheu-Hu term does not set it. Twice the current gave 3.1 uV at
  tt but 22.4 and 26.9 uV at ss_hot and ss_cold, so no uniform change of the starving
  units serves every corner. The driver's output cascode moves it more: at half its width
  the same runs gave 18.6 uV at ff_cold and 4.7 uV at tt at the same fall rate
  (doc/sheu_hu.rst, What moves the error). The driver and its bias are unchanged so far.

The offset fit took leakage for offset.
  With one input and alternating decisions, leakage and offset cannot be separated,
  and the first 30-sample run gave outliers down to -155 mV. The leakage term was
  dropped from that fit, which costs about 25 uV.

Whole circuit
-------------

The whole-circuit run was far slower than planned.
  The first 288-cycle transient at tt had not finished after 20 minutes on one
  thread, against 4 minutes in the plan. The circuit has about 450 BSIM4 devices,
  192 of them in the 16 bootstrapped switches, and each clock edge sets off a chain
  of fast events that the time step must follow. Repeated mirror units were merged
  into one instance with ``m`` (ota1 went from 68 devices to 24), and the
  whole-circuit decks relax the charge and relative tolerances, which the ones count
  was then thought not to feel (see the next note).

The relaxed whole-circuit runs lost 6 % of the input.
  At tt the whole circuit counted 68, 128 and 187 ones at -0.5, 0 and +0.5 of full
  scale, and 157 at +0.25, where an ideal loop counts 64, 128, 192 and 160, so the model
  missed the agreement row by 0.0195. A cycle-by-cycle account of the first integrator
  over 40 cycles at +0.5 (scripts/integrator_steps.py) put the whole loss in the
  sampling. Cs1 held 17 mV less than the 0.3 V input, against 2.6 mV with 0.25 ns steps
  and tight tolerances, while the transfer, the hold phase and the DAC level were
  within 1.3 mV. The S1 gates fall along a straight ramp, which the truncation error
  does not see, so with 5 ns steps the turn-off got two or three solved points. A
  tighter chgtol alone made it worse, because the time step then sometimes took the
  gate fall, ph1d and ph2's rise in one step. The fixture then kept chgtol at its
  default, and the decks that sample the input (modulator_dc and the model agreement
  bench) held the step at 1 ns. The counts at tt were then 65, 160 and 191, against 64,
  160 and 192, and a run took about 2.6 times as long, which the next note undoes.

CI ran past its time limit.
  The CI run of the whole configuration took 9,306 s on eight cores, where the
  project's CI stops at 7,200 s. Three things made it long. The density and agreement
  decks held a 1 ns step (26 minutes a run beside other simulations), the twelve
  agreement runs all reached their 40-minute time-out, and the unstarved-driver fault
  reran the 30 offset samples one after another (38 minutes after the rest). The 1 ns
  step had come from the worst cycles of the 40-cycle charge account above. Against a
  run with 0.25 ns steps at a 0.3 V input, the mean charge that Cs1 keeps is 0.9 mV off
  with 5 ns steps and 3.5 mV off with 1 ns, and the 5 ns scatter (12 mV rms a cycle)
  averages out in the loop. 288 cycles at tt counted 62, 128, 161 and 194 ones at -0.5,
  0, +0.25 and +0.5 of full scale with 5 ns steps, and 64 and 192 at -0.5 and +0.5 with
  3 ns, where the model counts 64, 127, 160 and 192. The density, test-mode and
  agreement decks now take 5 ns steps, the decks that count ones skip unchanged
  devices (ngspice's bypass, about a fifth off a run), and the whole-circuit benches stop
  at 20 or 25 minutes, since ff_cold needs more than an hour. A
  first CI run with 3 ns agreement runs had their twelve runs share the eight cores with the
  other benches, and none finished within 25 minutes, while the drawn core's last two
  extracted injection runs, on two cores, ran to about 80 minutes. That run was stopped,
  and the drawn core's four runs now start at once. The CI run of 21b43b3 then took
  4,515 s, with the faults in 234 s. Bypass stays
  out of the start-up deck, because there it held the ota1 bias gate outside its 1 mV
  band until 25.8 us at tt (7.42 us without it), and 5 ns steps gave 19.1 us. The
  unstarved-driver fault now fails a short bench that compares the fall rates of the
  two S1 gates (0 % apart nominally, 194 % with the fault at tt). The phases deck, the
  offset deck and the OTA sweeps of the characterisation take coarser steps, given in
  the notes above and in the decks.

The co-simulated counter miscounted at ss_cold.
  Clocked on the falling edge of the modulator clock, the counter in Icarus returned
  137 ones at ss_cold, and on a quiet clock in ph1 it returned 171, while the bit
  sampled at the same edges of the same run gives 159 to 160. Two causes lay in the
  fixture. The adc_bridge gives UNKNOWN between its two thresholds and Verilog takes
  both 0 to x and x to 1 as a rising edge, so an analog time point inside the band
  clocked the counter twice. And d_cosim passes no input event at t = 0, so a reset
  held low from the start never reached Icarus. The bridges now have one threshold,
  the reset starts high, falls and rises, and the count agrees with the bitstream at
  every corner that finished.

The ff_cold whole-circuit run is many times slower than the others.
  In 40 cycles at ff_cold Newton spent 290,339 iterations and 2,337 of 13,848 time
  points were rejected, against 24,997 iterations and 20 rejected points at tt. Nearly
  every rejected point is a Newton failure, and each costs at least 100 iterations
  because ngspice never stops Newton earlier, whatever itl4 says. One cause is the
  kit's nfet_01v8 model at 0.15 um length and widths above 0.42 um. At ff and -40 C
  it does not converge once the device conducts with little drain voltage, which is
  the state of every closed switch and every logic low. A single 0.84/0.15 nfet with
  its gate at 1.98 V and 100 kohm to the supply needs gmin stepping for its operating
  point (131 iterations), against 9 at 0 C and 10 at 0.16 um. A sweep of its gate
  from 0 to 1.98 V takes 5,731 iterations, 1,368 at 0.16 um, and the lvt device of S1
  takes 15,525. Setting the temperature coefficient ub1 (or ute) of that model bin to
  zero alone restores convergence, so the fault lies in how the bin's mobility scales
  to -40 C. Tolerances, gmin, body resistance and junctions do not move it.

  The clock generator's nfets are now 0.16 um long. On its own over 10 us at ff_cold it
  went from 59,502 iterations (428 rejected) to 27,375 (215), and the 40-cycle whole
  circuit from 290,339 to 261,564 (2,072 rejected). The counter bench beside the clock
  generator went from 186 s to 132 s at ff_cold. With the comparator and the DAC
  at 0.16 um as well, the bit lay within 0.18 V of the threshold at one counter edge
  at tt, and with the second integrator's switches too the tt count fell from 157 to
  156, below the density row, so those cells keep 0.15 um. The drawn first integrator
  keeps it too until its layout is redrawn. With every nfet at 0.16 um (a test only)
  the 40-cycle run took 191,456 iterations. The rest of the excess comes from events
  that finish within a few ps at ff_cold, such as the comparator decision, the
  bootstrapped switch turn-on and the done detection on the S1 gate ramp. Two
  inverters in series still fail Newton about once a cycle at -40 C with 0.16 um
  nfets, while at 0 C even the 0.15 um pair never fails, and neither gear, a damped
  trapezoid (xmu) nor a tighter trtol removed it. A full 288-cycle run at ff_cold,
  outside the bench's 25-minute limit, took 43 minutes and gave 160 ones (density
  0.625, count error 0) but 1.367 mW, above the 1.3 mW power row.

  Every nfet_01v8 whose fingers are wider than 0.42 um is now 0.2 um long at the same
  W/L, in every block. S1 was the exception at first and stayed a 32/0.15 um
  nfet_01v8_lvt in four fingers. A 40-cycle run of the density deck then took 59,236 Newton iterations at
  ff_cold against 33,333 at tt, and the whole 288-cycle run 414,729 against 230,752
  (15.5 and 9.2 minutes with four other simulations on the machine, design runs),
  counting 159 and 160 ones with no count error. So the ff_cold whole-circuit runs now
  finish well inside the benches' limits. The typical corner pays a little for it: the
  same 40 cycles took 27,608 iterations and 59 s before the change and 33,333 and 86 s
  after it, alone on the machine. With S1 in eight 4 um fingers ff_cold took 46,847
  iterations and in sixteen 51,464, which did not justify a new S1 layout and a new
  injection study.
  Later S1 went to 32/0.2 um too, with its drivers starved at a quarter of idrv in
  place of 3/8 (doc/sheu_hu.rst). The 288-cycle run then took 232,701 iterations at
  ff_cold against 240,003 at tt, side by side (design runs of 0760a61).

The model agreement failed at tt and ss_hot after the length change.
  In the CI run of 2e11e17 the agreement bench's 288-cycle runs, with 5 ns steps as
  before, counted 68, 127 and 194 ones at -0.5, 0 and +0.5 of full scale at ss_hot,
  against the model's 64, 128 and 192, so the largest difference in density was 0.0156
  against the 0.012 row. At tt the bench gave no figure. At one counted edge of the
  -0.5 run the latched bit stayed between 0.77 and 0.90 V from 70 to 129 ns after the
  clock edge, alternating by about 0.1 V from one 5 ns step to the next, so it was still
  undecided when the bench samples it 100 ns after the edge, and the bench refuses to
  count such a bit. A shorter hang (18 ns) came earlier in the same run. ss_cold and
  ff_cold met the row (0.0039 and 0.0078). The alternation is what the trapezoidal rule
  does to a regenerating latch near its balance point when the step is many times the
  latch's time constant, so we take it as numerical, not as a comparator fault. The
  comparator alone, with a 0.1 mV input and fine steps, decides in 3.45 ns at ss_cold
  (a scratch deck of the comparator and the DAC, not one of the benches).
  The same bench counted within one of the model at tt and ss_hot before the change,
  when the comparator's nfets were 0.15 um. An earlier trial that lengthened the
  comparator and the DAC to 0.16 um showed the same mid-level bit at one counter edge
  at tt. The agreement inputs now lie off the simple fractions of full scale, at -0.45,
  +0.05 and +0.35, where the loop does not settle into the short periodic patterns of
  1/4, 1/2 and 3/4. In those patterns the second integrator can return to the
  comparator's threshold at a decision, which is where the bit hung. In design runs of
  the change (`signoff sim`, one corner at a time, the three transistor runs side by
  side) the bench met the row at every corner with no undecided bit: 0.0039 at tt (70,
  134 and 173 ones against the model's 70, 135 and 173), 0.0117 at ss_hot (71, 134 and
  175 against 70, 135 and 172), 0.0039 at ss_cold (69, 135 and 174 against 70, 135 and
  173) and 0.0078 at ff_cold (71, 135 and 171 against 70, 135 and 173). ss_hot holds
  the row by three ones at +0.35 of full scale, so its margin is thin.

A characterisation deck ran without the simulator's start-up lines.
  In the second CI run of this circuit (a176e9e) the sampling deck of the ff_cold
  characterisation inside model_agreement stopped on the kit's fatal 'Dsub is
  negative', the message the models give without ``ngbehavior=hsa``, while the same
  deck had passed in the run before. The characterisation starts three decks at a
  time in one folder, and each rewrote the folder's .spiceinit in place, so a deck
  that started at that moment could read it empty. The file is now written once,
  through a temporary file that replaces it whole.

The phase order was lost in 5 ns steps.
  In the whole-circuit step size, ph2 appeared to rise before ph1d fell, because the
  whole sequence fell into one time step. The phases deck holds its step at 0.25 ns,
  where the edges at tt and 1.62 V came within 0.25 ns of 0.1 ns steps.

The first edge-timed clock was too short.
  Its first sizes gave 0.9 ns of gap and 6 ns of T_track at ff_cold. The gap and
  tracking delays were lengthened to 4.6 ns and 20.8 ns there.

Pinning only the summing nodes moved the outputs to 1.52 V.
  The integrators are open loop in DC, so the operating point put the outputs at
  1.52 V. The fixture now holds the outputs at vdd/2 as well.

The start-up row failed at tt and ss_cold after the clock change.
  Once settled, both output common modes kept moving by 10 to 20 mV over tens of
  cycles (the second integrator's between 0.757 and 0.785 V at ss_cold), so the 5 mV
  band was held only at 25.4 us at tt and never at ss_cold. The CMFB's refresh
  capacitors float on both plates between the fall of ph1d and the rise of ph2, with
  a few fF of junction to ground. The feedthrough of their bootstrapped switches threw
  each pair by up to 0.8 V and took the top plate 0.6 V below ground, where the
  cmfb-side nfets conduct with their gates low. The refresh charge then changed by
  13 mV on average and 10 mV rms from cycle to cycle at ss_cold. The retimed clock
  made this far worse than before. In the whole-circuit deck's time step the gap
  between ph1d and ph2 comes out between 0.4 and 14 ns (2.4 ns typical, against
  12.7 ns in the phases deck and a steady 4.4 ns from the old generator), and ph1d
  lasts 40 to 60 ns instead of 200, too short for ota2's cmref to recover from the
  refresh pair's charge, so the refreshed level followed the width of ph1d. With the
  old clock generator in the present circuit the common modes stay within 1 mV, and
  swapping the CMFB's phases in the second integrator did not help. We put about
  100 fF of pfet gate on each refresh bottom plate, which keeps the top plate above
  -0.35 V and the charge change in the gap at 2 mV with 1 mV of spread, and about 0.8 pF
  of pfet gate on ota2's cmref. Start-up now settles in 7.03 us at tt and ff_cold and
  10.9 us at ss_hot and ss_cold.

ota1_ac voided every extracted run.
  Its probe of the tail's saturation voltage named a device of the schematic, which
  extraction renumbers. The bench now takes it from a replica tail unit beside the
  OTA.

The start-up bench read a sample past the end of its run.
  linearize placed its last point beyond the end of the transient, where the value is
  extrapolated, so the run never looked settled. The run now ends on a whole number of
  cycles and the final-value window leaves out the last sample.

The model agreement missed at tt with the drawn core in every whole-circuit row.
  With integrator1's layout key in the modulator's configuration (CI run of dff1b33, on
  the netlist with the parallel fingers merged), every row held on the drawn core but the
  agreement at tt, where the merged netlist and Magic's are the same circuit (the last note
  under Layout): the transistors counted 67, 135 and 177 ones at -0.45, +0.05 and +0.35
  of full scale against the model's 70, 135 and 173 (0.0156 against 0.012), as if the
  loop took about 1.6 % more input, while ss_hot, ss_cold and ff_cold came to 0.0039,
  0.0039 and 0.0078. On the schematic core the same bench gives 70, 135 and 174 at tt. The
  convergence study found the landed 5 ns setting taking 0.81 % of full scale too much at
  tt on the schematic core, so the drawn core's miss may be the same numerical error made
  larger by its parasitics, but no reference has been run on the drawn core. The
  whole-circuit benches went back to the schematic first integrator. Not fixed yet.

The model agreement's spare cores all went to the first two corners.
  In that CI run the drawn core's configuration finished 52 minutes in and handed back its
  two cores just as the four agreement benches started. The tt and ss_hot benches each
  took a spare core for their second run, and when those ended a few seconds before their
  own first runs, took them again for the third. ss_cold and ff_cold ran their first two
  decks one after another in their own slots and started the third on a spare core only
  82 minutes in, and the spec check ended 96 minutes in. A bench then took a spare core
  only while two of its decks were still waiting. In the landed CI run of b8d702e no spare
  core was taken at all, because the drawn core's configuration finished when every
  agreement bench had one run left, so the lending and its lock files were removed again,
  and the agreement's runs go one after another in the bench's own slot.

The start-up deck gave no settling time on the drawn core at ff_cold.
  In the first part of the post-layout sweep the start-up deck, with its own 2 ns steps,
  reltol 2e-3 and the trapezoidal rule, left the output common modes outside their 5 mV
  band through its final-value window at ff_cold, while tt, ss_hot and ss_cold settled in
  7.42, 15.6 and 10.9 us. Run to 48 us the same deck settled at 36.7 us, and with Gear
  integration at 16.8 us, with the same final bias gate voltage and common modes within
  1.6 mV. The deck's reference at ff_cold (0.25 ns, reltol 1e-4, chgtol 1e-16, no bypass)
  settles in 7.42 us, and Gear at 1 ns with chgtol 1e-16, the sweep's setting of the long
  decks, reads 16.0 us there (7.42, 14.8 and 11.7 us at tt, ss_hot and ss_cold). The
  settling time counts the last cycle outside a 5 mV band, so a few millivolts of numerical
  ripple on the output common modes move it by many cycles, and at ff_cold every setting
  cheaper than the reference reads it late. Fixed: the deck reads a step and tolerances of
  its own from the configuration's start-up lines, and the sweep sets 0.5 ns, reltol 1e-4,
  chgtol 1e-16 and no bypass. That read the reference's settling cycle and final values at
  ss_hot, ss_cold and ff_cold (14.45, 11.72 and 7.42 us; references at ss_hot and ss_cold
  run for it), at 0.85 times the reference's iterations; the regression keeps the deck's
  own setting on the schematic.

The drawn core's start values stopped every whole-circuit deck.
  The fixture starts the nodes with no DC path by their schematic paths, and three of
  them lie below the first integrator's own instances (xdut.xint1.xrefpn.top). The
  extracted integrator1 is flat and names those nets xrefpn_top. signoff renames such a
  path below a listed cell that a deck instantiates itself (the injection deck's
  xdut.xrefpn.gate), but not below one inside the modulator, and ngspice stops with
  ".ic syntax error" on a path that does not exist. A ``.if`` on a parameter set by each
  configuration was tried first, and ngspice then stopped on the kit's own model
  parameters ("Undefined parameter [crdlm2]"), since its ``.if`` evaluates parameters
  before the libraries define them. ``make decks`` now writes the whole-circuit decks for
  the drawn core with those three paths flattened (scripts/drawn_decks.py), and the
  agreement bench flattens them in its own fixture when its netlist's integrator1 is
  extracted.

Layout
------

LVS refused schematics with estimated wire loads.
  ota1, the bootstrapped switch, the CMFB and integrator1 carried ideal capacitors
  for their wiring. A drawn cell's schematic carries none, and integrator2 keeps the
  estimates that sit on its own nets.

Metal3 trunks that held a single track broke the minimum-area rule.
  Trunks now have a minimum length.

Adjacent fold tracks coupled 31 fF from foldp to foldn.
  Quiet nets between the two sides took ota1's extracted phase margin at ff_cold from
  64.2 to 65.2 degrees, and 0.2 um tracks took it to 65.5.

Vias did not fit the generator's stripes.
  The metal1 stripes of the kit's device generators are 0.23 um wide, narrower than a
  via1. Each via now gets its own metal patches.

The MIM arrays broke spacing rules.
  They first failed met3.3d, capm.8 (a via2 under the MIM) and capm.11 (1.34 um from
  the MIM to other metal3). Columns 2.2 um apart, rows 1.2 um apart, buses 1.5 um off
  and dummy vias beside the MIM fixed them.

The drawn slope drivers fell at half the schematic's rate.
  Every net of the input network ran to a trunk at the cell's edge, and the gate
  tracks had a vss shield on each side. The gates carried 75 and 79 fF of wiring, as
  much as S1's own gate, and each sensor node 53 to 60 fF, which its weak pull-up
  charged late. On the extracted core the fall from its start to s1off took 180 ns at
  ss_hot and 132 ns at ss_cold. Six starving units instead of three, to bring U on
  the drawn load back to the schematic's, were drawn first and dropped before their
  runs finished, because the schematic would then fall at twice the rate. Trunks among their own vias for the
  inner nets, the drivers beside S1 and no shields took the gates to 28 and 27 fF and
  the sensor nodes to 14 fF. The fall now takes 76 ns at ss_hot and 42 ns at ss_cold.

A placed trunk's via pad left metal2 notches.
  A local trunk that lands within 0.14 um of a via pad on its own track leaves a gap
  narrower than the metal2 spacing rule between the two pads. The gap is filled.

The injection bench stepped its input as ph2 opened.
  On the extracted integrator1 the injection bench gave 412 to 467 uV at ss_hot and
  452 to 496 uV at ss_cold, while the charge on Cs1 just before ph2 deviated by only
  28 to 40 uV. The error was even in the input, largest at zero, and entered just after
  ph2. The deck stepped its input 1 ns after a rising clock edge, on the assumption that
  ph2 had fallen by then. At the slow corners ph2 falls about 1.2 ns after the edge, so
  the differential step of up to 1.2 V came while the summing-node switches still conducted.
  The drawn coupling from each input to its top plate (16 fF, 8.5 and 9.2 fF after the
  trunks were spread) then carried part of the step into the integrator, and since
  the order of the points alternates in sign, the first cycle of each point took an
  error that followed the step from the previous point. The schematic has no such
  coupling, which is why it stayed at 23 uV. On a shortened copy of the deck at ss_hot
  the output moved between ph2 and ph1 by 37 and 74 uV more, in the first cycles of two
  points, than with the input capacitors removed, and by the same amount in every other
  cycle. Bisections of the extracted capacitors (CMFB nets, summing nodes, ota1, hold
  and bottom plates, outputs) and 24 start-up cycles had left the error in place.
  The deck now steps its input 200 ns after the rising edge, inside ph2 at every
  corner, where each top plate sits on its reference and the disturbance settles
  before ph2 ends. On the extracted core the bench gives 27.0, 44.8, 33.9 and 51.1 uV
  at tt, ss_hot, ss_cold and ff_cold, with the integrator leakage back at +0.0001 a
  cycle, and 23.4 uV on the schematic at ss_hot, as before. A full-scale 10 kHz input
  moves by at most 15 mV in a period, and smoothly, so the circuit itself is not
  affected. ff_cold still misses by 1.1 uV, because the charge on the plates alone deviates
  by 47.4 uV there. Removing the 0.3 to 0.5 fF from each S1 gate to the two top plates
  from the extracted netlist brought ff_cold to 44.2 uV, and removing the 4.2 fF from
  one gate to the other made it worse (54.6 uV), so the gate tracks needed more space or a
  shield from the top plates (next note).

One S1 gate coupled to the other side's plate.
  In the extracted input network the topn and inn tracks crossed the gate fingers of
  s1p, and the gatep trunk ran over the last topn stripe of s1n, so gatep coupled
  0.31 fF to topn and 0.15 fF to inn, while gaten had nothing to topp or inp. Each
  gate's coupling to its own plate (0.5 fF) comes from the metal1 stripes beside its
  poly fingers, which a lone switch with no tracks shows too, so spacing cannot remove
  it, but it is the same on both sides. The two switches are now stacked, s1p above
  s1n, with each plate track on the side away from the other switch and only the gate
  tracks between them. The cross couplings fell under 0.006 fF, the cell grew from 91
  to 102 um in height (integrator1 from 128,461 to 135,097 um^2), and the extracted
  injection bench gives 16.4, 35.3, 33.4 and 44.6 uV at tt, ss_hot, ss_cold and
  ff_cold (design runs). Moving the ph1 trunk away from topp as well (4.85 fF against
  0.05 fF on topn) gave 44.7 uV at ff_cold, so it was left as it is.

The injection bench's input step came before ph2 at ss_hot.
  With S1 at 32/0.2 um and its drivers at a quarter of idrv the gates fall more slowly,
  and on the extracted core at ss_hot ph2 rose 197 to 204 ns after the clock edge, so
  the step at 200 ns came while the plates floated. The output figure hardly moved,
  because the floating bottom plate keeps its charge, but the plates' own deviation read
  665 uV (11.3 uV when sampled 2 ns after ph1d falls). The deck now steps its inputs
  250 ns after the edge, inside ph2 at every corner of the extracted core, with more
  than 140 ns left for the coupling to settle before ph2 ends.

The model agreement missed again at ss_hot with the 0.2 um S1.
  The agreement inputs moved to -0.45, +0.05 and +0.35 of full scale, and with S1 at
  32/0.15 um the bench met the row at every corner, ss_hot by 0.0117 against 0.012. With
  S1 at 32/0.2 um the transistors counted 70, 133 and 177 ones at ss_hot against the
  model's 70, 134 and 173 (0.0156), a design run of 65157e3. In both designs the +0.35
  point at ss_hot sits three to four ones above the model and above the ideal 172.8,
  about 20 mV of differential input, while -0.45 agrees. The 288-cycle decks take 5 ns
  steps, and at ss_hot the slower fall lasts about 74 ns, so whether the difference is
  the circuit or the step is open. The CI run of de47b37 gave the same 0.0156 at ss_hot,
  0.0078 at ss_cold and ff_cold, and no figure at tt, where the latched bit of the +0.35
  run was near mid-level at one counted edge, the hang first seen at -0.5 of full scale.
  So the hang is not a property of the simple fractions alone. The comparator alone
  decides a 0.1 mV input in 3.45 ns, so a bit still undecided 100 ns after the edge
  points to the 5 ns steps through the latch's regeneration. A gridded whole-circuit run
  through the S1 turn-off and the decision, at ss_hot and tt at +0.35, will tell the
  circuit from the step. Not fixed yet.

The whole-circuit start values did not reach the extracted first integrator.
  With integrator1 given its layout in the modulator configuration, every whole-circuit
  deck stopped on ngspice's '.ic syntax error' before its transient. The fixture starts
  the boot capacitors of the first integrator's reference and CMFB output switches by
  their schematic paths (xdut.xint1.xrefpn.top), but the extracted integrator1 is one
  flat subcircuit in which those nets are named with underscores (xrefpn_top), and the
  sign-off rewrites such names only for an extracted instance at the top of a deck, not
  for one inside the schematic modulator. The fixture now names those three nodes as
  the extracted netlist does, and the characterisation reads from the netlist whether
  integrator1 is flat before it names its own start nodes and S1's fingers. The
  planted slope-driver fault had patched the schematic alone, which the extracted core
  would not have seen; it now patches the layout script in the same way, and its run
  rebuilds the layout.

The agreement bench's bit hung at ff_cold once the first integrator was extracted.
  With the drawn core in the whole circuit, design runs of the agreement bench (one
  corner at a time) met the row at tt (0.0039: 69, 136 and 174 ones against the
  model's 70, 135 and 173), ss_hot (0.0078: 72, 135 and 175 against 70, 134 and 173)
  and ss_cold (0.0078: 72, 136 and 175 against 70, 135 and 173). At ff_cold the +0.35
  run left the bit within 0.198 V of the threshold at one counted edge, so the bench
  gave no figure. The same deck with the comparator's nodes saved showed where it
  comes from. The decision at the strobe's rise was clean (the falling StrongARM node
  at 0.04 V 1.5 ns after the clock edge, the bit high by 1.1 ns). Once the steps had
  grown to 5 ns, bitb and the latch inputs alternated by about 30 mV from one step to
  the next, the trapezoidal rule's ringing on nodes whose time constants are far
  shorter than the step; their charge is far under the default charge tolerance, so
  the truncation error did not see it. The one step across the strobe's fall, from 53
  to 58 ns after the edge, left the bit and bitb at 0.86 and 0.90 V, the NAND latch's
  balance point, and there the trapezoidal rule with a step many times the latch's
  time constant turns regeneration into an alternation that grows by about 3 % a step.
  The bit stayed there until the breakpoint of the clock's falling edge, at 195 ns, cut
  the step, and then returned to the high that it held before. The latch holds its
  state while the StrongARM resets, so the hang is the simulator's. The DAC takes its
  level from the bit during ph2, so that cycle's feedback comes from the mid-level bit
  too (read from the DAC's wiring; dp and dn were not saved in this run). Trials on that deck (design runs, three to four at a
  time), against the run as it is, whose bit dwelt between 30 and 70 % of vdd for 142
  ns at the longest and for over 2 ns twice, with 246,918 Newton iterations over 39,723
  time points: damped trapezoidal integration (xmu 0.45) made it worse, with three
  undecided edges and four dwells of up to 343 ns; a charge tolerance of 1e-15 in place
  of 1e-14 left no undecided edge but one dwell of 11.3 ns, with 302,885 iterations over
  55,642 time points, and one of 1e-16 no dwell over 0.65 ns and 172 ones, with 407,712
  iterations over 83,090 time points, 1.65 times as many; and a truncation-error tolerance of 3 in place of 7 left no dwell
  over 0.81 ns and counted 172 ones against the model's 173, but took 455,623 iterations
  over 75,354 time points, 1.85 times as many, far over the
  whole-circuit budget. A grid of source corners through the decision does not reach
  the strobe's fall, which comes 60 ns (ff_cold) to 198 ns (ss_hot) after the edge on
  the drawn core, and each corner costs steps: in a small RC deck a corner every 0.5 ns
  over 12 ns after each edge put 112 time points into those 15 ns, where the
  whole-circuit decks take 137 in a whole cycle (the whole-circuit runs with such grids
  were stopped before they finished). Not fixed yet.

The whole-circuit runs stay over the plan's four minutes.
  With the first integrator extracted, a 288-cycle modulator_dc took 218,014 Newton
  iterations over 43,847 time points at tt and 245,731 over 44,808 at ff_cold (design
  runs beside eight or nine other simulations on eight cores, 615 and 738 s). The
  loading of the about 660 BSIM4 devices took two thirds of the time, about 2.8 ms an
  iteration. A cycle takes about 137 time points where the 5 ns maximum step alone
  gives 78: about 20 more come in the first 10 ns after the rising clock edge, and about
  10 more after each of the other source edges (the clock's fall and the counter
  clock's two edges), where ngspice cuts the step to a tenth of the time to the next
  breakpoint and doubles it back. 40-cycle runs of the same deck at tt, one option
  changed each time (design runs), against 30,055 iterations and 6,111 time points:
  Gear integration 77,420 and 12,526; abstol 1e-9 30,693; vntol 1e-4 30,529; chgtol
  1e-13 27,563 and 5,167; xtrtol 14 the same as 7; bypass off 34,688; damped
  trapezoidal integration (xmu 0.4 and 0.3) 34,000 and 39,249; the counter clock's edges
  slowed to 20 ns 31,535 and 6,078. None of them gives the factor of about two and a half
  that four minutes on one thread needs, and the tolerance changes would have to be
  shown harmless to the counts first. The run's cost is the device count times the
  iterations, so the plan's budget stays unmet.

The whole circuit on the extracted core took CI past its two hours.
  With integrator1's layout key in the modulator configuration the CI run of ea58ef4
  met every whole-circuit row on the drawn core except the agreement at ff_cold (note
  above), but it ran for over two hours on eight cores, with 872
  processor-minutes against 458 for de47b37. The extracted injection deck, about 35
  processor-minutes a corner, then runs in both configurations, the 30 offset samples
  and the phases, slope and start-up decks run on the extracted core, and with six
  cores for the modulator's benches two cores stood idle for much of the second hour.
  The layout key was taken out again, so the whole-circuit rows run on the schematic
  core as before, and the modulator's benches take eight cores. The key goes back once
  the injection deck is cheaper.

The counted bit was not always the bit that the DAC applied.
  At ss_hot the first integrator's step in each ph2 showed which decision the DAC
  applied, and in 5 (5 ns steps) to 14 (1 ns steps) of 255 counted cycles it was the
  opposite of the bit that the counter sampled 100 ns after the clock edge. The latch
  changed again at ph2's rise, about 150 ns after the edge, when the DAC's NAND gate on
  the high side pulled its output down and coupled that edge back into the latch node,
  which one 1 um pfet held up. The comparator bench, with that kick resolved in 0.1 ns
  steps at reltol 1e-4, puts it at 29 to 44 mV at ss_hot and 1.62 V, against a trip
  point 47.9 % of vdd from either rail, so the flips were the loose tolerances and long
  steps acting on a real but small kick. The same density deck at tt with 5 ns steps
  disturbed 6 of its 256 counted holds: in four the latch was off its rails as the strobe
  began to fall, and in two it changed state in the 5 ns steps just after that fall. Three
  changes: the counter and the agreement bench take the bit 10 ns before
  the next rising edge, at the end of the ph2 in which the DAC applies it; rows of the
  project's own hold at 0 the counted holds in which a latch node leaves its rail by
  more than 10 % of vdd, from the same run; and the latch now drives only two small
  inverters, which drive the DAC and the output pin, so the kick no longer reaches it.
  The convergence study (doc/convergence.rst) looked for a whole-circuit setting that
  keeps those rows at 0 within CI's budget and has not found one yet (the note below),
  so the rows are open.

No affordable whole-circuit setting held at the next tighter step.
  The convergence study (doc/convergence.rst) ran the density deck at +0.35 of full
  scale against references at 0.25 ns and reltol 1e-4. The landed setting took 0.81 % of
  full scale more than the reference at tt and scattered by 16 mV. The cheapest setting
  that met the study's bounds at tt, 1 ns steps with reltol 1e-3 and no bypass, took 3.4
  times the Newton iterations and scattered by 1.67 mV at ff_cold, over the 1 mV bound. A
  window of fine steps without breakpoints over the first 170 ns of each cycle did worse
  at reltol 2e-3 (-0.57 %, 2.1 mV), because the tolerance, not the step, sets the error
  left on Cs1 there. 288-cycle references at 0.25 ns take about six hours under load, so
  the references ran over 64 cycles. Twenty whole-circuit runs a CI run at 3.4 times the
  iterations would take CI past its two hours, so the decks keep the landed setting and
  the latch-hold rows stay open. Not fixed yet.

The trapezoidal rule's ringing, not the step, was most of the whole circuit's scatter.
  The study's second round changed one thing at a time from the landed setting. Tighter
  tolerances on the trapezoidal rule alone did not converge it (chgtol 1e-16 without
  bypass left 20 mV of scatter at tt, reltol 1e-3 left 1.8 mV), while Gear's second-order
  rule with nothing else changed cut the scatter from 16 to 1.3 mV, and with 1 ns steps and
  reltol 1e-3 it matched the reference at ff_cold (+0.021 % of full scale, 0.06 mV). With
  Gear the charge tolerance then sets the input taken, because S1's channel holds about
  50 fC and chgtol is what the truncation-error test compares a small node's charge
  against: 1e-14 and 1e-15 left the input 0.36 to 0.56 % low at tt, 1e-16 within 0.01 %.
  The cheapest such setting (5 ns, reltol 2e-3, chgtol 1e-16, Gear, 3.5 times the landed
  iterations) still missed at ff_cold (-0.40 %, 2.4 mV) and disturbed 2 of 64 holds at
  ss_hot and at ff_cold: the latch changed state completely within half a nanosecond of
  the strobe's fall at ff_cold, and in one 1.2 ns step as the ph2 drivers switched at
  ss_hot, where the references' latches moved by 2.2 and 3.0 % of vdd. Gear with 1 ns steps and reltol 1e-3
  held every bound where it ran (within 0.001 % of the references at tt at +0.25 and +0.35,
  0.021 % at ff_cold), at 5.9 times the landed iterations, past CI's budget. The density
  deck itself at that setting was stopped unfinished after 106 minutes a corner.
  Windows of fine steps gated by the circuit's own edges cost more than uniform steps and
  were stopped. Not fixed: the decks keep the landed setting and the latch-hold rows stay
  open (doc/convergence.rst).

The model agreement is met at every corner once the counted bit is the applied one.
  In the CI run of a967073, with the comparator's output inverters and the bit taken
  10 ns before each rising clock edge, the agreement came to 0.0039, 0.0039, 0.0117 and
  0.0078 at tt, ss_hot, ss_cold and ff_cold, where the last runs at 100 ns after the
  edge gave no figure at tt and 0.0156 at ss_hot. The transistor counts are still those
  of the 5 ns setting, so the row rests on figures that the convergence study does not
  yet confirm.

Fingers merged into one device moved the corner figures.
  Magic extracts each finger as a device of its own (330 in integrator1 against 173 in
  the schematic), and the extracted injection bench took 38.6 minutes at tt against 24.3
  on the same netlist with each transistor's parallel fingers written as one device with
  nf. At tt both gave 23.202 uV and the same operating point, but in the CI run of
  dff1b33 the merged netlist gave 20.932, 15.252 and 42.11 uV at ss_hot, ss_cold and
  ff_cold, where Magic's netlist had given 30.959, 13.473 and 45.202. The kit scales its
  corner threshold shift with the width given on the instance line, by (0.035 · 7/w +
  0.965), so a 32 um S1 with nf = 4 takes 0.973 of the shift and each 8 um finger 0.996,
  and at tt the shift is zero. signoff/integrator1.toml simulates Magic's netlist again. The
  fingers' own width would be kept by one line with m and mult set to the finger count,
  which has not been run.

The regression's density deck counted two ones more than the drawn core at ss_cold.
  In the CI run of a2eeb45 the density deck on the schematic at the regression setting
  (5 ns, reltol 2e-3, bypass, the trapezoidal rule) counted 160, 159, 162 and 160 ones at
  tt, ss_hot, ss_cold and ff_cold, where the post-layout sweep's first part counted 160 at
  every corner, and the test-mode deck 128 at every corner against the sweep's 127, 127,
  127 and 126. The same decks again with Gear's rule and nothing else changed (design
  runs of ``scripts/convergence.py deck``) counted 159, 159, 160 and 160 in density mode,
  within one count of the sweep everywhere, at 2.1 times the iterations (506,266 at tt
  against 237,998). Fixed for the density deck: it integrates by Gear's rule when no
  configuration sets its options, which the regression and ``make density`` now run.
  Not fixed for the test-mode deck: Gear at the regression's tolerances counted 130, 128
  and 128 at ss_hot, ss_cold and ff_cold, and Gear at 5 ns with chgtol 1e-16 and no bypass
  128, 128 and 130 at tt, ss_hot and ff_cold (design runs), two and four counts from the
  sweep's 126 at ff_cold, so neither matches the sweep within one count there. A third run,
  the schematic's own test-mode deck at ff_cold at the sweep's setting, counted 128 too
  (751,924 iterations), so the two counts there look like the schematic first integrator
  against the drawn one rather than the setting; it disturbed 6 of 256 latch holds. At the
  schematic's converged setting (Gear, 1 ns, reltol 1e-3) the deck counted 128 again with no
  hold disturbed (1,267,267 iterations), so at ff_cold the test count differs between the
  tiers by the circuit, the extracted first integrator against its schematic, and no
  regression setting is owed there.

The regression's agreement decks counted up to four ones away from the drawn core.
  In the CI run of c4be02f the agreement's transistor runs on the schematic at the
  regression setting counted 174 at tt at +0.35, 69 and 176 at ss_cold at -0.45 and
  +0.35, and 136 at ff_cold at +0.05, where the sweep counted 172, 71, 172 and 134. At the
  sweep's setting the schematic's decks counted 172 at tt and 134 at ff_cold (design runs),
  so the cause is the regression setting's numerical error, the trapezoidal rule at 5 ns.
  Gear at the regression's tolerances on all twelve decks came within one count at eleven
  and counted 136 at ff_cold at +0.05 again, at 2.11 times the iterations (5,274,654
  against 2,497,378), about 77 core-minutes more in CI. Not fixed: no setting that matches
  at every point and fits CI's time has been found, and the row is met in both tiers.

The whole post-layout sweep ended SIGNOFF FAIL with every row met.
  ``make postlayout`` on a clean clone of 855bff2 met all 17 rows at every corner, and
  signoff failed the run on the three rows of signoff/pending that still listed the
  sweep's start-up, agreement and agreement latch-hold rows as open from its first part:
  a pending row under which nothing fails is itself a failure. The start-up row had been
  fixed in the same commit, and the agreement rows had simply not run before. Fixed: the
  three rows are removed. The sweep ran again on 27c7ef5, with the same circuits and
  benches, gave every figure again and ended SIGNOFF PASS (doc/postlayout.rst).

Benches and the model
---------------------

A window of fine steps did not make the injection deck cheaper.
  The deck was to take fine steps only from the start of each S1 fall to s1off, placed
  by a coarse first run in the same deck, and 2 ns elsewhere. At the deck's tolerances
  (reltol 1e-4, chgtol 1e-17) the tolerances and not the 0.25 ns limit set about three
  quarters of the time points, so no window removed more than a quarter of them, and
  every one needed more Newton iterations a point. On the extracted core with the
  28-cycle sequence, against a reference at 0.125 ns over the whole run (547,556
  iterations at tt, 544,518 at ff_cold), we tried four windows (design runs). A 250 MHz
  burst with 2 ns outside took 465,526 iterations at tt and sat 2.6 uV off the reference
  at tt and 0.9 uV at ff_cold. A 500 MHz burst took 538,428 iterations and sat 2.1 and
  0.3 uV off. With 1 ns outside it took 476,001 iterations and sat 2.0 uV off at tt, and
  with 0.5 ns outside 492,479 iterations and 0.8 uV off. A window opened from the clock
  edge gave no result, because the written times stopped increasing. The 0.25 ns deck
  took about 457,000 iterations and sat 0.7 uV off at tt and 4.7 uV at ff_cold, while
  its deviation figure moved by 0.04 and 0.06 uV. Not fixed: the deck keeps 0.25 ns over
  the whole run. The only window that held within 1 uV at tt cost more than the deck
  it would replace. benches/step_window.spice stays for the short whole-circuit deck.

A window of fine steps stopped the run on a time step too small.
  The smooth burst's envelope was written as exp(-pwr(x, 8)), and ngspice's pwr keeps
  the sign of its base, so before the window's centre the envelope was exp(+x^8) and the
  source was clamped at 1e99 V. Both first runs stopped at a clock edge. Fixed with
  abs() inside pwr. scripts/convergence.py wrote its window and its edge gate the same
  way, so the convergence study's windowed and edge-gated candidates ran with that
  burst outside their windows and their rows in doc/convergence.rst are void. The
  study's chosen settings have no window and are not affected. The script is mended and
  its test now evaluates the source's own expression.

The coarse run that places a window cost as much as the deck.
  Run at the injection deck's tolerances, a coarse run over the start-up cycles took
  237 s, as long a cycle as the reference. Options given with ``option`` before a
  ``reset`` are dropped by it, and those given after it hold until the next one, so the
  sampling-instant deck sets loose tolerances after its first reset for the coarse run,
  and its measured run gets the deck's own back from the next reset. Its coarse run now
  takes about 13 s.

The sampling-instant deck stopped at ff_cold on a time step too small.
  With the injection deck's tolerances the first runs stopped exactly on rising clock
  edges, at 5.519 us on a drain node of the second OTA and, with vntol 1e-6, at 6.691 us
  on the test pin's source. Those runs had a provisional window file with the same pwr
  envelope as above, so the burst was clamped at 1e99 V for most of every cycle and held
  the steps at about 0.012 ns (5,465 points a cycle at tt). abstol and vntol were first
  put back to their defaults. With the mended window the deck runs at the injection deck's
  full tolerances at ff_cold (605,648 iterations), the points fell from 330,370 to 192,815
  at tt, and the residual moved from 2.85 to 2.99 uV there, so the deck keeps the full
  tolerances.

The sampling-instant deck's input came out garbled.
  ``compose`` read a negative value after a number as a subtraction, which left a short
  PWL vector. Each side's levels are now composed from positive voltages.

The sampling-instant fit rejected the tt record.
  Steps of a few zeptoseconds at the clock edges print as equal times in wrdata's output.
  The fit keeps the first row of each time and fails only where time goes back.

Gear's rule at reltol 3e-3 in the agreement decks left a bit at the threshold.
  To cut the agreement decks' cost we ran their twelve decks of the CI run of 3c3d863 at
  cheaper settings (design runs). xtrtol 14 took exactly the iterations of xtrtol 7
  (413,145 at ss_cold and +0.05 of full scale), so the truncation error does not set the
  step there, and 10 ns steps saved 2.5 %. Gear at reltol 3e-3 took 18 to 24 % fewer
  iterations and counted within one of the post-layout sweep at the eight points it
  counted, but at ss_cold and +0.35 of full scale the bit lay within 0.162 V of the
  threshold at one counted edge, which the bench refuses to read. Not taken: the decks
  keep reltol 2e-3, and the ff_cold runs were stopped.

KLU did not pay in the injection deck.
  It took the deck at tt from 302.8 to 275.5 s with the same iterations within 0.1 %, but
  moved the deviation from 11.306 to 11.092 uV, a numerical change of the deck's own
  figure. The deck keeps ngspice's default solver.

The second integrator's gain deck loaded the bias block's unused outputs wrongly.
  Its iota1 carried one copy of ota1's input diode instead of ota1's two, and idrv carried
  nothing. The deck now loads both as the modulator does (the amplifier benches' bias
  fixture loads them the same way); a2 and b2 moved by at most 1e-5.

The second integrator's gain deck ran with a stopped clock.
  Without the first integrator nothing drove s1off, so the clock generator kept ph1d high
  and ph2 low for the whole run. The deck now takes the clock generator's own fixture,
  whose s1off follows ph1 through a slow inverter.

A second co-simulation in the same ngspice run got no ports.
  A second d_cosim instance of Icarus beside the counter's printed "mismatched
  XSPICE/co-simulator input counts: 4/0" and the run gave no value, because ngspice runs
  one Icarus simulation a process. The counter and the sinc3 decimator now share one
  Icarus top (rtl/logic_cosim.sv) in every deck that takes the counter.

The decimator's testbench crashed vvp.
  vvp stopped with a segmentation fault in of_RET_VEC4 while local variables of automatic
  tasks were declared with a function call as their initial value. They are now declared
  first and assigned after. Icarus also refused foreach over a two-dimensional array and
  an automatic declaration inside a loop, so those are plain for loops.

The decimator bench printed a figure that was not one.
  Its summary line "R = 32: 252 valid words ..." was read by signoff as a figure r with no
  value. The line now reads "ratio R of 32: ...".

CI ran past its time once the model benches characterised with their own injection run.
  The CI run of 3c3d863 took 4,996 s on 8 cores, about 68 minutes scaled to the reference
  machine by the trapezoidal density deck (202.8 s there against 165 s), against the 45
  minutes set for it. The characterisations' injection runs (about 7.5 minutes each, twelve
  of them with the Cs2 fault's reruns), the agreement decks by Gear's rule and the
  sampling-instant deck added about 165 core-minutes, and the window of fine steps that was
  to pay for part of it does not (above). The modulator's configuration on six of the eight
  job slots ended last, and its fault reruns ran two at a time for 20 minutes. Two changes
  took back 22 minutes. The Cs2 fault now reruns the second integrator's gain deck, about
  a minute a corner, instead of model_sndr, and the drawn core's configuration, 57
  core-minutes of decks against the modulator's 318, takes one job slot of eight instead
  of two, so both end together. The CI run of 269e55c took 3,675 s, about 51 minutes
  scaled (198.9 s for the trapezoidal density deck alone there). The CI run of 479d2fb
  did the same work (25,738,834 iterations) in 4,237 s with 15 % more user time, about 59
  minutes scaled by the same deck, so the machine's speed moves the figure by minutes. Still over the 45
  minutes: the agreement decks by Gear's rule (127 core-minutes with their
  characterisations) and the twelve injection runs of the characterisations and the
  benches on the same schematic are the bulk, and no cheaper agreement setting held
  (above).

The run-cost script overstated the drawn core's benches on one job slot.
  signoff writes a run's command file when it queues the run, so on one slot the span
  from that file to the run's last file included the wait for the runs before it: 67.5
  core-minutes for the extracted injection deck at four corners, whose logs give 44.2 of
  ngspice's own elapsed time. The script now adds up ngspice's own elapsed times from the
  logs and keeps the span only for runs whose logs print none (the AC decks, the flows and
  Icarus).

Chop mode
---------

The chop divider's master stuck halfway at ss_cold.
  Its clocked inverters were stacks of two 0.84/0.15 pfets and two 0.42/0.15 nfets
  against 0.42/1 keepers, and at ss_cold the pull-up stack lost to the keeper's nfet: the
  master sat at 0.45 V with masterb still high, so chop never toggled with chop_en high
  (the slave failed the same way in the density deck). The stacks are now 1.68/0.15 and
  1.05/0.2 devices against 0.42/2 keepers, and chop toggles 0.5 to 1.5 ns after every ph1
  rise at every corner (design runs of the clock generator alone).

The chop divider turned over twice at one edge.
  Both latches were clocked from ph1 and its local inverse, so for the inverter's delay
  after ph1 rose both were transparent and the loop ran round twice. In the offset deck
  at 2 ns steps this showed in two of 30 tt samples, and a third lost a toggle. The
  master now follows the next state while ph2 is high and the slave takes it while ph1 is
  high, and the two phases never overlap.

The first input chopper cost 6 degrees of hold margin.
  With 3/0.2 switches in series with the pair's 0.6 pF of gate, ota1_ac gave 64.9 degrees
  in the hold phase at ff_cold on the schematic, against 71.2 without the chopper. 6/0.2
  switches gave 67.1, while doubling the output chopper's switches gave nothing (64.8), so
  the input chopper is 6/0.2 and the output chopper stays 6/0.2. Extracted, the worst margin
  is 63.8 degrees at ff_cold, in the crossed state and the hold phase.

The offset fit took the chopped offset for the DAC.
  The offset deck alternates the DAC every cycle, and with chop_en high the chop sign
  alternates every cycle too, so a fit to the DAC sign absorbs the chopped offset. The
  chopped deck (benches/offset_chop.sp) drives the DAC as + + - -, which is orthogonal
  to the chop sign and to a constant over every four cycles, and fits eight cycles.

The chopped offset is far over its row.
  Over the 30 tt samples the residual with chop_en high was 2.572 mV as |mean| + 3 sigma
  (sigma 0.842 mV) with the input and output choppers alone, against 3.021 mV with
  chop_en low (sigma 0.938 mV), and 0.2 mV is the row. Sensitivity runs (one device's
  threshold shifted by 5 mV at a time at tt, scripts/offset_sensitivity.py) times the
  kit's matching constants gave 0.87 mV of sigma with chop_en high, 0.85 of it from the
  pfet loads, which sit outside both choppers and whose sensitivity rises from 0.39 to
  0.92 mV/mV with chopping. A third chopper between the loads and the pfet cascodes took
  the figure to 0.449 mV (sigma 0.146 mV) with the margins within 0.04 degree, and it is
  kept. What is left comes mostly from the nfet cascodes (0.11 mV of sigma) and the slope
  driver's starving nfet (0.06 mV), and with every ota1 device ideal the same draws would
  still give 0.21 mV. Not fixed, and open in signoff/pending.

The chopper's gate pads did not meet their tracks.
  Below 0.26 um the kit's generator gives each finger one gate pad, even fingers below and
  odd ones above, where the layout's helper assumed that only below 0.2 um. The first
  wiring left half the switch gates open and failed DRC on small isolated metal1. Every
  finger is now wired from its own pad (pad_gates in layout/core.tcl).

The planted well fault shorted vdd to chop.
  Its vdd track ran at the height that the new chop track took, so LVS failed on a short
  instead of on the well. The patch's track moved from 8.5 to 7.0 um, and the fault again
  fails only on the well.

The chop lines carried unequal loads.
  With chop's trunk next to vdd's in ota1, chop carried 103.1 fF and chopb 100.4 fF. An
  empty slot between them brought the two within 0.9 fF.

The first integrator's benches loaded iota2 with the wrong diode.
  The injection, offset and slope decks and ota1's characterisation put an 8/2 pfet on the
  bias block's iota2 output, where the second OTA has two 4/1 units. They now carry the
  second OTA's own diode.

The chop divider missed toggles at 5 ns steps.
  In the chopped density deck at the density deck's own setting (Gear, 5 ns, reltol
  2e-3) chop rose 105 times in the counted window at ss_cold against 127.5, while it was
  clean at tt (128). The chopped density deck takes 2.5 ns and reltol 1e-3, where it rose
  127 times at tt and ss_cold, and its post fails unless chop rises 127.5 ± 1 times with
  no two changes closer than half a period.

The start-up deck's step read numerical scatter as late settling.
  For the chop settling deck the start-up deck's 2 ns and reltol 2e-3 left 6 to 9 mV of
  cycle-to-cycle scatter on the output common modes at tt and ff_cold, which the 5 mV
  band read as unsettled. At 1 ns and reltol 1e-3 the scatter stays under 1.3 mV with
  chop_en low, and a reference at 0.5 ns, reltol 1e-4, chgtol 1e-16 and no bypass gives
  0.06 mV and the same settling times, so the chop settling deck runs at 1 ns. The start-up
  deck itself still runs at 2 ns, so its row may rest on the same scatter. Not checked yet.

The counter's testbench left the model's chop_en open.
  The model gained a chop_en input, and the counter's self-checking testbench did not
  connect it, so the model stopped at its first period with "chop_en is neither 0 nor 1"
  and both counter rows gave no figure in CI. The testbench ties it low.

The chop fault gave no figure in ota1_ac.
  With the output chopper on the wrong phase, ota1 is inverted while chop_en is low, and
  ota1_ac's DC servo latches. At tt the bench still printed a margin of -113.8 degrees, but
  at ss_hot and one more corner the loop gain never crossed 0 dB, so the row gave no figure
  and signoff did not count the fault as caught. The test-mode count catches it with a
  figure (256 ones at tt, design run), and the fault now names that row.

The chopped offset is set by devices that no chopper covers.
  With the first cut of the static divider (before its output stage) the chopped offset over
  the 30 tt samples is 0.430 mV as
  |mean| + 3 sigma (sigma 0.132 mV) against the 0.2 mV row. One threshold at a time shifted
  by 5 mV (scripts/offset_sensitivity.py, schematic at tt) times the kit's matching constants
  gives 0.139 mV of sigma, and the per-sample prediction follows the 30 measured samples with a
  correlation of 0.979 (0.028 mV rms apart). The parts by device, as sigma of the chopped
  residual: ota1's nfet cascodes (20/0.5) 0.113 mV, the S1 drivers' starving nfets (2/1)
  0.059 mV, the input chopper's straight switches (6/0.2) 0.041 mV, S1 itself 0.025 mV, the
  crossed input switches 0.015 mV, and every other device under 0.012 mV. Taking devices out of
  the measured samples by their predicted parts leaves 0.215 mV with the nfet cascodes ideal,
  0.392 mV with the starving nfets ideal, 0.163 mV with every ota1 device ideal (0.21 mV with the
  ratioed divider) and 0.104 mV with ota1 and the starving nfets ideal. So the starving nfets'
  resizing alone cannot meet the row, and the nfet cascodes, which sit between the fold chopper's
  switches and the outputs and so outside every chopper, carry most of it. With chop_en low the same runs give 3.019 mV
  (sigma 1.003 mV), mostly from the input pair. Open in signoff/pending.
  On the mended divider three of the sensitivities were taken again (design runs of 1229efa):
  the nfet cascodes 0.114 mV, the starving nfets 0.059 mV and the input chopper's straight
  switches 0.017 mV of sigma. Starving nfets of 4/2 in one unit against a diode of four 4/2
  units, four times the area at the same current density, took their part to 0.030 mV, with
  the S1 fall rates within 2.6 % of today's at the four corners (slope bench, schematic). That
  size is not in the circuit yet, because the drawn input network has not been redrawn for it,
  and the 30 samples have not been run with it.

The drawn choppers left a residual offset of their own.
  With the drawn ota1 inside the schematic first integrator the chopped residual at nominal
  devices was 176, 130, 100 and 229 uV at tt, ss_hot, ss_cold and ff_cold, against under 1 uV
  with the schematic ota1. Three couplings to the chop phases cause all of it. outn couples
  0.95 fF more to chop than outp, because in the pfet cascode band the load chopper's upper
  chop track runs 0.3 um from outn's track and its lower one 0.8 um from outp's, and outn's
  track is longer since pcascn sits right of pcascp. outp couples 0.38 fF more to chopb,
  because in the nfet cascode band the output chopper's lower chopb track faces outp with
  nothing between them. gatep couples 0.053 fF more to chop, because the pair's order
  ABBAABBAAB starts gatep's pad track one unit further left, along the input chopper's chop
  tracks. Put into the schematic one at a time they move the residual by +135, +126 and
  -86 uV at tt, and together they give 176 uV (239 uV at ff_cold against 229). The outputs are
  outside every chopper and still count (0.14 to 0.41 uV/aF), and the gates count ten times
  more (1.6 to 2.0 uV/aF). With those three pairs levelled in the extracted netlist the
  residual is 7 to 12 uV at the four corners (design runs, extracted ota1, offset_chop deck
  with nominal devices). Every other pair moved it by 3 uV or less, but cascsp to chopb
  (+16 uV at tt), and the couplings between the two halves of a pair moved nothing.
  Resistance was not extracted, so any skew between chop and chopb along their tracks is not
  in these runs. scripts/chopper_couplings.py lists every chopper node's couplings pair by
  pair from the extracted ota1.

The chop settling deck missed a toggle at ff_cold.
  At its 1 ns steps the divider rose 31 times while chop_en was high, one period short,
  so the deck's own check refused the run (CI run of c083c0a). The clock generator alone
  toggled at every ph1 over 3 us at 0.5 ns steps at every corner. Not fixed, and open in
  signoff/pending.

The chop divider lost toggles with the time step.
  The ratioed divider counted 105 chop rises of 127.5 at ss_cold with 5 ns steps and 31 of
  32 at ff_cold with 1 ns steps, so chop_settle refused its ff_cold run. Each latch was a
  node that a clocked stack wrote against a 0.42/2 keeper, and chop_en reached the divider
  directly. The divider was rebuilt with clocked-inverter latches whose feedback is clocked
  off while they are written, and chop_en is registered on the ph2 fall and passed on in
  ph1. The static latches still flipped in simulation when a 5 ns step crossed a clock edge
  (41 toggle errors in 94 cycles at ff_cold and 1.98 V), so each held node got weak
  feedback (0.42/4) and 50 fF, which holds it through such a step and sets the power-up
  state (chop stayed under 0.235 V through the 1 us supply ramp of the start-up deck at tt,
  design run). benches/chop_divider.sp then reads no error at any corner and supply end at 5, 2.5
  and 1 ns, and chop_settle reads 0.05 us at all four corners (design runs, schematic).

The chopped density moved with chop's edge.
  With chop taken from the slave's 50 fF node, chop changed a nanosecond later in ph1 and
  the chopped density deck counted 154 ones at tt against 159 for the ratioed divider, also
  in a reference run at 1 ns, reltol 1e-3 and chgtol 1e-16. Starting the register enabled,
  which restores the earlier chop phase, did not move the count, so the cause was the edge's
  timing. chop now comes from a copy of the slave that ph1 writes at once and that copies
  the held node while ph1 is low, so chop changes about 0.5 ns after ph1 rises and the deck
  counts 160 at tt and ss_cold. Which event in ph1 makes the density depend on chop's timing
  has not been found, and no row guards that timing (design runs, schematic).

The drawn core's chopped residual is set outside ota1's choppers.
  With nominal devices the drawn core reads -0.21 to -0.43 mV chopped with the earlier ota1
  and -0.29 to -0.57 mV with the mirror-symmetric one, against the 50 uV row, while the
  schematic reads about 1 uV (design runs before the static divider). The symmetric drawing
  matches every chopper node's couplings to chop and chopb within 0.025 fF and cuts the
  chop-rate part of the residual by five to ten times, so those couplings are not what sets
  the drawn core's figure. With every extracted wiring capacitor removed the same netlist
  reads +5 uV at tt, with only ota1's internal wiring -81 uV (earlier ota1) and -92 uV
  (symmetric), and removing one group at a time moves the tt residual by about 140 uV for the
  summing nodes, 100 uV for the outputs, 80 uV for the Cs1 plates and 40 uV for the CMFB nets.
  Inside ota1 the load nodes carry most of ota1's part. With the drawn ota1 alone inside the
  schematic first integrator and the first cut of the static divider (before its output
  stage), the residual is 77, 79, 87 and 92 uV with the earlier ota1 and -69, -53, -46 and
  -74 uV with the symmetric one at tt, ss_hot, ss_cold and ff_cold (design runs). Which of
  these wiring loads mattered is the next note.

The drawn core's chopped residual came from clock couplings of single nets.
  About 70 % of the drawn core's residual was there with chop_en low as well (-239 and
  -332 uV at tt and ff_cold, against -348 and -467 uV chopped). Setting every extracted
  coupling to the mean of itself and its mirror gave +0.5 uV at tt, so all of it came from
  differences between the halves. Put in one at a time, a few couplings to clocks set it, at
  several hundred uV per fF of difference: an S1 gate to its own Cs1 top plate (about 840),
  a summing node to ph1d (about 620) and a hold node to isolate (about 160). The Cs1 plates'
  loading by quiet nets followed at 11 to 15 uV per fF, while the quiet loading of the
  summing nodes, outputs and hold nodes moved nothing. The trunks of the switch, hold and CMFB
  cells were drawn in one order for both halves, so each p net had the other half's net or a
  clock beside it. Fix: trunks and track heights in mirror order about a quiet net, twin
  tracks over one span, clock trunks 6 to 7 um from the summing-node and output trunks,
  isolate midway between the hold trunks, the CMFB cell's output and refresh-plate tracks low
  in the switch band under a vss track, and open stubs on Cs1's near plates
  (scripts/half_couplings.py lists every coupling beside its twin). The residual is -29.6,
  -40.8, +1.0 and -35.7 uV at tt, ss_hot, ss_cold and ff_cold, and -8.9 and -22.0 uV with
  chop_en low at tt and ff_cold (extracted, design runs and signoff/integrator1.toml).

A clock trunk beside ota1 flipped the chop-rate part.
  Reordering the CMFB cell's trunks made ph2 its last trunk, next to ota1's n trunks. ph2 then
  coupled 0.40 fF into ota1's gaten and 0.23 fF into loadn and none into their twins, and the
  chop-rate part of the residual went from +0.13 to -1.25 mV. Fix: a quiet trunk stays the
  last trunk of the CMFB cell.

A lengthened track reached the S1 gate tracks.
  Drawing topp's track in the input network to the length of topn's ran it past the S1 gate
  tracks and added 0.157 fF from gatep to topp, which alone was worth about 130 uV. Fix: the
  input network's plate tracks keep their own lengths.

Moving two tracks exposed the next one.
  In the CMFB cell, moving the refresh-plate tracks lower left outn's track as the upper one,
  under the gate pads of the ph1d switches, and outn coupled 0.45 fF more to ph1d than outp.
  The tt residual went from -177 to -357 uV. Fix: all four tracks in the lower half of the
  band and a vss track above them.

The switch cell grew into the hold cell.
  Empty trunk slots widened the switch cell by 3.2 um, and since cells are placed by their
  left edges it reached the hold cell. DRC found a metal2 width error on the hold cell's edge
  and LVS found vrefp shorted to vdd. Fix: the hold cell is placed at 297.5 um.

A trunk at the far edge made the summing nodes unequal.
  The first symmetric cut put inn's trunk at the right edge, mirror of inp's. In
  integrator1's channel the sump track then ran 130 um further than sumn's, and inp's link
  ran between the cmfb and cmref links (5.5 fF to each). The drawn residual was -0.463 mV at
  tt. inp and inn now sit beside the axis, each behind a vss trunk, so both tracks end at the
  same place (-0.419 mV).

Twins of quiet trunks made ota1 less symmetric.
  Twin trunks of tail, vbnc and vbn on the right edge, with those nets' tracks extended
  across the cell to reach them, ran the extensions beside n tracks only. gaten then coupled
  2.7 fF to vbnc against 0.9 fF for gatep, and the chop-rate part rose from 0.09 to 0.37 mV
  at tt. They were dropped.

CI's cost and the tools
-----------------------

Every corner was characterised twice and its injection deck run three times.
  model_agreement and model_sndr each characterised the corner with their own run of the
  injection deck, and the injection row ran the same deck on the same schematic again, so
  CI spent about 72 core-minutes on work that one run gives (CI run of c71ca06). One
  command bench, model, now characterises once, prints the injection rows from that
  characterisation's own injection run, and runs the model and the three agreement decks
  after it. At tt it took 401 s of characterisation, 17 s of model runs and 691 s of
  whole-circuit decks (design run with seven other simulations on the machine).

One unclear bit would have voided a whole corner of the model bench.
  The agreement decks refused a counted bit within 10 % of vdd of the threshold, as Gear at
  reltol 3e-3 once left one at ss_cold (above). Inside one bench that refusal would also
  have taken the SNDR, SFDR, chopped and decimated rows of the corner with it. Such a bit
  is now read both ways, the density error takes the worse reading, and the bits are
  counted in agreement_unclear_bits, which is held at 0.

The chop fault needed a 288-cycle deck.
  With ota1's output chopper on the inverse phase, ota1_ac's servo latched and gave no
  figure, so the fault was caught only by the test count, at about 17 core-minutes of
  reruns. A gain deck of the first integrator (40 s a corner) reads a1 = -1.29 to -1.69
  under the fault at the four corners against 0.247 to 0.248, and now catches it.

The first integrator's gain deck read its input after the source resistor.
  Its first cut read the input at inp, after the 100 ohm, as the second integrator's deck
  does. At ff_cold S1's turn-off charge was still on that node when ph1d fell, so 3 of 23
  cycles read up to 7 mV off and the fit left 0.56 mV of residual (3 uV at the other
  corners). The deck reads the sources ahead of the resistor, and the residual at ff_cold
  is 8 uV.

Debian's Icarus 12 refused the model.
  The model and the two logic testbenches used break, continue, return from a task,
  $fgets into a string and initialisers of unpacked arrays. Icarus 13 takes all of them,
  and Icarus 12.0 refuses them, the string $fgets only at run time. With Debian's iverilog
  first on PATH, 34 tests failed and 14 errored. They were rewritten within what 12.0
  compiles, and the same bitstreams and bench logs came out under both versions.

ngspice's co-simulation needs its own Icarus version.
  ivlng.so runs the counter and the decimator in the libvvp beside it (Icarus 13.0 here),
  and a libvvp refuses a file compiled by another version. With Debian's 12.0 first on
  PATH, counter_cosim stopped at once with "VVP input file 12.0 can not be run with run
  time version 13.0". .ci/run compares iverilog's version with that libvvp's and stops
  with both named.

KLU now pays in the injection deck.
  On the extracted first integrator it moved the deviation by 0.010 uV at tt and
  0.005 uV at ff_cold (22.685 and 42.883 uV against 22.695 and 42.878), far less than the
  deck's 0.7 and 4.7 uV from its 0.125 ns reference, with the same iterations (526,780
  and 528,425). The deck takes it.

The start-up deck read numerical noise as settling.
  At its 2 ns and reltol 2e-3 the deck strayed from a converged run (0.25 ns, reltol
  1e-5, chgtol 1e-16, no bypass) by 12 to 300 mV on the output common modes during the
  recovery from the start-up overload and by up to 4.4 mV near the 5 mV band, so its
  reading missed the converged one in both directions: 19.53 against 6.64 us at ff_cold
  and 10.55 against 12.11 us at ss_cold (design runs on the schematic core). The
  tolerances were the cause, not the step. Reltol 1e-3 and above, bypass or the default
  chgtol let the common modes wander or take kicks of several millivolts, while 2 ns and
  0.5 ns at the same tight tolerances agree to 0.1 mV. The 0.5 ns setting itself missed
  the finer run by up to 2.5 mV on the bias gate during the bias start-up, so the 0.25 ns
  run is the reference. The deck now runs at 2 ns, reltol 2e-4, chgtol 1e-16 and no
  bypass, within 0.79 mV of the reference from 2.34 to 19.92 us at every corner and with
  the reference's own start-up times, at 5.2 times the earlier iterations. The kicks at
  reltol 1e-3 were not traced to a device.

The sampling-instant deck's residual is partly numerical at loose tolerances.
  At ff_cold reltol 1e-3 with chgtol 1e-16 read 17.3 uV against 10.2 and reltol 3e-4 read
  13.8, and at 20 cycles chgtol 1e-14 read 8.7 uV (design runs). The deck keeps reltol
  1e-4, takes chgtol 1e-15 and fits 16 of 20 cycles, four a level, which reproduced the
  figure within 0.4 uV at tt and ff_cold in 0.27 of the iterations.

The chopped offset still needs 1 ns and reltol 1e-4 on the mended divider.
  At 2 ns and reltol 1e-3 the first four tt samples moved by up to 0.45 mV, and at 1 ns
  and 1e-3 by up to 0.34 mV. Only the cycle count could be cut, from 18 to 14, where every
  one of the 30 samples stays within a tenth of itself or 1 uV.

The chop rise count did not see a single missed toggle.
  When the divider misses one toggle every later rise comes a period late, and the number
  of rises while chop_en is high does not change. The 160-cycle chop settling deck at
  ff_cold missed two (chop held over clock edges 15 to 17 and 34 to 36), so it ended one
  rise short and was refused, but a single miss would have passed. The settling post now
  refuses any chop level held for more than 1.5 periods while chop_en is high. The
  density decks' count check (within one of 127.5 rises) has the same blind spot and has
  not been changed. The divider misses at ff_cold at 1 ns with reltol 1e-3 and 2e-3 and at
  ss_cold at reltol 1.5e-3, 2e-3 and with the trapezoidal rule, which supports the review's
  finding that the ratioed divider is marginal.

A larger truncation tolerance in the agreement decks left bits at the threshold.
  These decks hold no XSPICE device, so ngspice keeps its own trtol of 7 there and the
  xtrtol tried before changed nothing. trtol 14 took 38 % of the iterations off at tt
  (315,184, 295,986 and 290,547 against 480,464, 507,217 and 476,057) and counted the
  sweep's 71 / 134 / 172 there, and within one of it at ss_hot, but at ss_cold it left 4,
  4 and 1 counted bits within 10 % of vdd of the threshold and at ff_cold it counted 73
  against 71 at -0.45 of full scale. trtol 10 still left one such bit at ss_cold at +0.05
  and +0.35 of full scale (design runs on the model bench's tt netlist with each corner's
  models). Not taken: the decks keep trtol 7.

Gear at reltol 3e-3 in the agreement decks held on one netlist and not on the next.
  On the netlist of the CI run of e87c7c4 the twelve agreement decks at reltol 3e-3 counted
  72 / 134 / 172, 72 / 135 / 172, 71 / 134 / 173 and 72 / 135 / 173 at tt, ss_hot, ss_cold
  and ff_cold, each within one of the post-layout sweep, with no counted bit within 10 % of
  vdd of the threshold, in 4.38 million iterations against 5.34 million (at tt +0.35 of full
  scale 204 s against 256 s side by side). With the static divider and the mirror-symmetric
  ota1 the same setting left one and two such bits at ss_cold at -0.45 and +0.35 of full
  scale and counted 136 against the sweep's 134 at ff_cold and +0.05, as it had left one on
  the netlist of 3c3d863 (above). At reltol 2e-3 the new netlist counted 70 / 135 / 173 at
  ss_cold and 70 at ff_cold and -0.45 with every bit clear (design runs). The decks keep
  reltol 2e-3.

Four cheaper settings of other decks missed their figures or saved nothing.
  At 10 ns steps the agreement decks took more iterations at two of the three tt inputs
  (516,366 and 521,414 against 480,464 and 476,057) and counted 70 and 173 against the
  sweep's 71 and 172. The density deck at reltol 3e-3 counted 162 at ff_cold against the
  sweep's 160, one count further than at 2e-3. The injection deck at reltol 2e-4 moved the
  schematic figure at ff_cold from 31.67 to 35.39 uV, more than a tenth of it, and on the
  extracted core it took 18 % fewer iterations for 3 % less time. The start-up deck at 4 ns
  kept its figures at tt and ss_cold (7.42 and 12.11 us) for 2 % fewer iterations, since its
  tolerances and not its step set the time points (design runs). None was taken.

A narrower driver cascode alone cannot hold ss_hot.
  Narrowing both S1 drivers' output cascodes from 2.67/0.2 to 1.33/0.2 took the extracted
  injection from 16.0 to 4.7 uV at tt and from 34.4 to 18.6 uV at ff_cold, but from 9.4 to
  17.5 uV at ss_hot, past the 15 uV stretch (design runs on the extracted core of 1229efa).
  The width shifts the signal step the same way at every corner (+15 to +16 uV at tt and
  ff_cold, +8 uV at ss_hot), while the corners' own steps spread from -32 uV at ff_cold to
  +9 uV at ss_hot, so ss_hot needs about 2 um or more and ff_cold about 1 um or less. The
  starving devices resized for matching (4/2 against four 4/2 diode units) moved the step
  the wrong way at ff_cold, 24.9 uV against 18.6 with the narrower cascode. The fix needs
  a lever that acts on one corner: with 0.84/0.2 and 1.5 times the starving current at
  ff_cold alone the figure there was 3.7 uV. So the change is a cascode of about 2/0.2 with
  a bias that makes the fall two to three times faster at ff_cold and keeps the other
  corners near today's rates. It is not in the circuit yet.

The driver's output cascode put a step into the injection curve at mid-scale.
  The extracted injection at ff_cold (34.4 uV against the 15 uV stretch) is a step at zero
  differential input, and it moves with the cascode's width and the starving current at
  every corner. Cause, as the waves and the runs below read it (it leaves unexplained why the
  width still moves ss_hot's step by 8 uV): the cascode's gate is at vdd, so it leaves saturation once the S1
  gate falls to about a threshold under vdd, and the fall slows there (59.8 to 55.9 V/us at
  ff_cold). At 1.98 V that knee lies among the turn-off levels of the inputs near mid-scale,
  so the switches on either side of it open at different rates. Fix, in design runs on the
  extracted core of 1229efa: the starving device above the switch, its drain on the S1 gate,
  so no knee remains above the trip level; the figures became 12.3, 15.0, 4.3 and 8.6 uV at
  tt, ss_hot, ss_cold and ff_cold, and 12.1, 14.1, 6.3 and 8.2 uV with the starving devices
  resized for matching (doc/sheu_hu.rst, the cascode's knee). Not in the circuit yet.

CI does not end within its two hours on a machine 2.6 times slower than the budget's.
  On a machine whose trapezoidal density deck alone at tt took 522.0 s against the budget
  machine's 198.9 s, a clean-clone CI run of df16346 took 9,260 s for the same 25.5
  million iterations, and the start-up deck's 20-minute time-out would have failed it
  (its runs' transients took 1,467 to 1,569 s there). Causes: CI is 1.31 times its scaled
  budget there and on the 237.8 s machine, and the model bench's serial chain at ff_cold (7,569 s there)
  is longer than CI's limit by itself. The start-up bench now stops at 45 minutes. The fix
  still needed is the chain split where it costs no extra characterisation and about a
  quarter less work; the cheaper agreement settings recorded above did not hold.
  A second run there, of dc278d7 with the same work, took 8,863 s, while the deck alone
  had taken 387.6 s about an hour and a quarter before it; the model bench's chain at ff_cold took 7,450 s of it.

One deck a sample for both offset states did not pay.
  A deck that fitted eight chopped cycles and then, once a ph2 fall had taken chop_en low,
  four straight cycles had to keep the chopped deck's 1 ns and reltol 1e-4 throughout, and
  each straight cycle then cost about 4,200 iterations against about 2,100 in the offset
  deck. The chopped figures held (the nominal residual read -0.414 uV as before), and the
  straight figure settled within a cycle and held to 1 uV over eleven cycles, but it read
  -0.403, -0.342 and -0.184 mV on tt samples 1, 2 and 4 against -0.522, -0.372 and -0.176 mV
  from the offset deck, whose own figure moves by up to 0.1 mV between fit windows. At best
  it saved about 5 % of the two decks' iterations (design runs at tt). The two decks stay
  apart. What sets the difference, the setting or the DAC pattern, was not traced.

ngspice's resume kept the stopped run's tolerance.
  A transient stopped at 5,523.75 ns and resumed after `option reltol=1e-3` took 103,690
  iterations against 103,844 for the same run at reltol 1e-4 throughout, so the option did
  not reach the resumed run, and a resumed run stops again at once on its own stop condition
  unless that is deleted first. One transient cannot change its tolerance partway through.

Two start-up cycles in the injection deck moved its figure past the deck's own distance from its reference.
  The bottom plates' common mode drifts slowly from the seeded start: about 6 mV off its
  final value after the first cycle at tt and 12 mV at ss_hot, and a few mV still several
  points in, so the first points after a short start sample differently. With two start
  cycles instead of eight the extracted figure read 16.86 uV at tt against 16.02 (0.84 uV
  off, against the deck's 0.7 uV distance from its 0.125 ns reference) and 10.37 uV at
  ss_hot against 9.4, where a 0.125 ns run of the same sequence sat within 0.19 uV of it,
  so the move is the sequence's and not the step's (design runs on the extracted core of
  1229efa). With four start cycles the sequence read 16.43, 9.24 and 6.26 uV extracted at
  tt, ss_hot and ss_cold and 12.60 and 18.25 uV on the model bench's netlist at tt and
  ss_hot, within 0.41 uV of today's figures, for about 12 % fewer iterations, and a 0.125 ns
  reference of it at ss_hot read 9.19 uV. Run later at the remaining points, it read 34.63 uV
  extracted and 31.36 uV on the model bench's netlist at ff_cold against 34.4 and 31.49, and
  12.62 uV on that netlist at ss_cold against 12.75, with a 0.125 ns reference at ss_cold of
  6.24 uV against its 6.26, so the deck now takes four start cycles (design runs on fc7b90c).

Charge tolerance 1e-16 in the injection deck moved the model bench's figure at ff_cold.
  With four start cycles and chgtol 1e-16 in place of 1e-17 the extracted deck read 16.37 and
  34.78 uV at tt and ff_cold (16.43 and 34.63 at 1e-17) in 19 to 21 % fewer iterations
  (373,914 against 461,855 at tt), but on the model bench's netlist it read 12.59 uV at tt
  and 37.49 uV at ff_cold against 12.60 and 31.36, 6.1 uV off where the deck's distance
  from its reference is 4.7 uV (design runs on fc7b90c). The deck serves both tiers, so it
  keeps chgtol 1e-17; its runs at ss_hot and ss_cold were stopped unfinished.

One cycle a point cannot stand in for a point's pair in the injection deck.
  On the extracted runs of the four-start-cycle sequence, reading one cycle a point with
  the DAC level and leakage fitted from the pairs moved single points by up to 2.9 uV at tt
  and 8.2 uV at ss_hot. The DAC alternates every cycle and the points alternate in sign, so a
  single cycle's DAC sign follows the input's sign, and any error in the fitted DAC level
  becomes a step at zero input. The deck keeps two cycles a point.

Cutting the comparator deck to eight cycles dropped the worst latch hold at one point.
  Judging +150, -150, -150, +1 and -0.3 mV read 3.30 % at ss_cold and 1.62 V against 3.35 %
  for the twelve-cycle deck, whose largest excursion there comes from the third large
  decision of the alternating row, which the cut had replaced by a repeat. Keeping that
  alternation instead read 2.78 % against 2.86 % at tt and 1.62 V, because its +1 mV no
  longer flipped the latch (design runs). The deck now leaves out only the +-30 mV pair,
  which set no worst figure: ten cycles, within 0.01 % of vdd of the twelve-cycle deck at
  every corner and supply end but ff_cold and 1.98 V (2.352 % against 2.36 %).

Cutting the sampling-instant deck to 16 cycles read a lower residual at ff_cold.
  Without its last level (+0.30 of full scale) the fit lost the largest level step, -0.45 to
  +0.30, and read 8.04 uV against 9.23 at ff_cold, more than the deck's 1 uV allowance, while
  tt, ss_hot and ss_cold read 2.95, 1.88 and 1.12 uV against 3.36, 1.97 and 1.12 (design
  runs). The deck keeps its 20 cycles. A shorter sequence would have to keep its largest
  level steps inside the fitted cycles.

Cutting the offset deck to ten cycles was first refused on single samples that the deck does not hold.
  With four cycles of settling before its six fitted cycles instead of eight, the 30 tt
  samples moved by 1 to 141 uV in 18 samples and by 32 to 566 uV in 12 (sample 29 read
  0.033 against 0.598 mV, sample 20 -0.706 against -0.262), against an allowance of a tenth
  of each sample or 1 uV, so the deck kept its 14 cycles at first. The 14-cycle deck misses
  that allowance against itself. At 1 ns in place of 2 ns its samples moved by 0.297 mV rms
  and by up to 0.849 mV (sample 29), at 1.99 ns by 0.207 mV rms and up to 0.568 mV, and
  |mean| + 3 sigma read 2.752 and 2.834 against 2.493 mV. Judged at the row, the ten-cycle
  deck reads 2.456 mV and its samples move by 0.150 mV rms, less than the step scatter, so
  the deck now runs ten cycles (design runs, schematic).

The vocm loop-gain deck loaded idrv with an old copy of the driver diode.
  Its diode on idrv was still four 1/1 units after the first integrator's diode had become
  eight (988b6f2). A bench's copy of a bias load must follow the block it stands for, so the
  deck now carries the eight units. The vocm phase margin read 65.44 / 71.87 / 67.62 /
  57.03 deg at tt / ss_hot / ss_cold / ff_cold with either copy (signoff sim of bias_ac
  against the CI rehearsal of da557a4), since the regulator's loop does not pass through
  idrv.

With the starving device above its switch, the schematic first integrator's injection curve bends.
  The injection deck with four start cycles read 12.68 / 14.92 / 7.95 / 8.31 uV on the drawn
  core at tt / ss_hot / ss_cold / ff_cold (16.43 / 9.24 / 6.26 / 34.63 with the cascode),
  at 27.9 / 13.8 / 46.0 / 64.2 V/us and 113.7 ns from the fall to s1off at ss_hot. On the
  model bench's netlist, the first integrator's schematic with the drawn ota1, it read
  41.56 / 38.61 / 7.73 / 26.63 uV (12.60 / 18.25 / 12.62 / 31.36 with the cascode). There
  the sampled gain falls steadily with the input, from 0.99056 at 0.2 V to 0.99039 at 0.6 V,
  where the cascode's gave a flat 0.99025 to 0.99034. Channel-length modulation of the
  starving device, whose drain now follows the S1 gate down, does not explain it alone: a
  longer 8/4 starving device against a diode of four 8/4 units read 46.26 and 45.02 uV at
  tt and ss_hot on the same netlist, worse than the 4/2. The cause, and why the drawn core
  shows so little of it, are not fully found yet. Part of it is the shared nbias: with a
  capacitor on idrv the same netlist read 28.55 and 27.72 uV at tt and ss_hot with 0.5 pF
  and 22.07 and 24.17 uV with 2 pF, at the same fall rates (design runs on the branch with
  the capacitor added to the schematic alone), so part of the bend comes through the bias
  line that both drivers share, and the rest, about 20 uV, has another cause. Read from
  the waveforms of the same runs at tt, each gate's fall speeds up as its switch turns off
  and the gate's capacitance drops: between 1.3 and 0.6 V at zero input from 34.8 to 50.3
  V/us on the schematic and from 26.2 to 33.8 V/us on the drawn core, and at +0.6 V on the
  higher input's side from 43.7 to 54.7 and from 30.8 to 35.3 V/us. The drawn gate wiring
  adds fixed capacitance that the schematic does not carry, so the drawn fall stays
  closer to a ramp. The model bench takes its injection curve from the schematic tier, so the change would lower the
  SNDR at tt and ss_hot, and it is not taken as drawn (design runs on the branch driver-above of da557a4,
  which also has the starving units resized to one 4/2 against a diode of four, drawn DRC
  clean and LVS matched; not in the circuit).

The model bench's second lanes hold every core at the start, and CI's work is still over its budget.
  With the modulator's configuration on four job slots, the model bench's four corners
  start at once there and their second lanes on the four core tokens, so the machine runs
  eight model lanes for about an hour and the other configurations only start as the
  tokens come back (the first side lane after two corners, the second after four). A
  fixed split with the drawn core's configuration on two slots from the start would have
  left only two tokens, and the two corners without one would have run their second
  lane's decks after their first lane's, about 1.7 to 1.9 million iterations in one chain,
  over the 1.4 million cap. The split holds every lane under the cap (first lanes 1.00 to
  1.23 million, second lanes 0.71 to 1.11 million, CI rehearsal of b6818be). What it cannot
  mend is the total: 20,361,301 iterations against the 17.5 million budget in the
  clean-clone rehearsal of da557a4, with the injection deck's four start cycles in, since
  two start cycles, the injection deck's looser charge tolerance, the merged and the shorter
  offset decks and the sampling-instant cut did not hold (above). On a machine whose
  trapezoidal density deck took 670 s alone at tt, that rehearsal ended green after 8,018 s,
  818 s past CI's two hours, with the machine 92 % busy with ngspice over its length. With the known-count counter inside the test-mode deck and
  the slope deck at 0.25 ns, the rehearsal of ee1b676 took 19,528,018 iterations, and on
  the same machine, whose density deck then took 780.9 s alone, it ended green after
  10,335 s, 3,135 s past the limit. The comparator, phases and chop settling decks at
  coarser steps did not hold (above), so about 2.0 million iterations of cuts are still
  missing.

Coarser steps in the comparator deck moved the latch hold or stopped the run.
  With the step limited to 1 ns in place of 0.1 ns the deck took 30,161 to 33,524
  iterations against 106,540 to 111,298, but the worst latch hold read 3.236 % of vdd at
  ss_cold and 1.62 V against 3.353 % and 3.013 against 2.966 % at tt and 1.98 V. At 0.5 ns
  (38,644 to 41,165 iterations) it read 3.401 against 3.353 % at ss_cold and 1.62 V and
  2.837 against 2.857 % at tt and 1.62 V, against the 0.01 % of vdd that the deck's cuts
  are held to. At 0.25 ns every run stopped on a time step too small at 1.222 us, the
  third clock edge after the first (design runs at the four corners and both supply
  ends). The deck keeps 0.1 ns.

The comparator deck's latch hold could not be held to 0.01 % of vdd, not even by the deck itself.
  Four 800 MHz bursts in quadrature, each on 2 V of offset so that its charge never
  crosses zero, on dummy 10 ohm and 10 pF loads kept the step at 0.09 ns on average and
  0.11 ns at most from 3 ns before to 20 ns after each rising clock edge, from 5 ns before
  the strobe falls to 10 ns after ph2 rises, and through the input step (247 to 268 ns),
  with 1 ns elsewhere. A run of 260 ns before the measured one placed the middle window
  (2,655 to 3,027 iterations; it read the strobe's fall and ph2's rise within 0.07 ns of
  the 0.1 ns deck). With it the deck took 59,969 to 62,907 iterations against 106,540 to
  111,298 (490,392 against 863,201 over the eight runs), every decision was right and no
  run stopped, but the latch hold read 2.818, 3.022 / 3.114, 3.445 / 3.355, 3.647 / 2.331,
  2.385 % at tt / ss_hot / ss_cold / ff_cold and 1.62, 1.98 V against 2.857, 2.966 /
  3.207, 3.453 / 3.353, 3.658 / 2.280, 2.352 %: within 0.01 % of vdd at two points and up
  to 0.093 % off (ss_hot, 1.62 V). The output excursion moved by up to 0.020 % and the
  trip point not at all. No cut of the step can hold the figure to 0.01 % of vdd, because
  the deck's own step does not. The latch hold is the peak of a swing of about 0.1 ns on
  the held latch node as the strobe falls, which the deck samples at the 20 to 40 ps steps
  that the truncation error sets there, so each decision's reading moves by up to 0.19 %
  of vdd with any change of the time grid, and the worst of seven moves with it. The
  unchanged deck with a step limit of 0.0999 ns in place of 0.1 ns read the latch hold
  0.050 % higher at ff_cold and 1.98 V and 0.033 % lower at tt and 1.62 V, and moved it by
  more than 0.01 % at five of the eight points (105,791 to 112,611 iterations). The moves
  at 0.5 and 1 ns (above) lie within the scatter of single decisions. With 10 GHz bursts
  over 2 ns around the strobe's fall and ph2's rise beside the windows above (7 to 8 ps
  steps, 78,234 to 82,147 iterations) the latch hold read 2.607, 2.802 / 3.027, 3.269 /
  3.132, 3.489 / 2.078, 2.188 %, but that did not hold at the next tighter setting either.
  With 15 GHz bursts 0.5 ns wider on each side, 1.2 GHz bursts in the windows and a step
  limit of 0.5 ns (5 to 6 ps steps, 106,942 to 111,544 iterations) it moved by up to 0.101 %
  (3.234 against 3.132 % at ss_cold and 1.62 V) and by more than 0.02 % at six points,
  though every decision, the output excursion (within 0.008 %) and the trip point held. The
  swing's front rises by about 2 % of vdd in 20 ps. Even at 1.7 ps steps (80 GHz bursts) a
  single decision at ss_cold moved by up to 0.12 % against 2.6 ps steps (40 GHz), while the
  worst of seven agreed within 0.024 % (design runs). So the latch hold is known to about
  0.3 % of vdd, and the 0.1 ns deck and the window deck both read 0.15 to 0.26 % above the
  settings with 2 to 8 ps steps, which is the safe side of the row's 10 %. The deck now
  takes the window of 0.09 ns steps with 1 ns elsewhere, and its comment holds its cuts to
  that 0.3 % instead of the 0.01 % it could not meet.

The phases deck at 0.5 ns moved the phase gaps by up to 0.55 ns.
  With the step limited to 0.5 ns in place of 0.25 ns the deck took 15,467 to 18,247
  iterations against 27,297 to 32,064, and ph2 came within 2 ns of the 0.25 ns deck, but
  the shorter gap moved by -0.55 to +0.09 ns, by more than 0.1 ns at 15 of the 16 corners
  and supply ends here and on the drawn core (7.723 against 8.270 ns on the drawn core at ss_hot and 1.98 V, 10.823 against
  11.121 ns here at tt and 1.62 V), against the 0.1 ns to which the deck gives them (design
  runs). The deck keeps 0.25 ns, since the edges of the clock generator are placed by the
  step and not by the tolerances.

The chop settling deck at 1.5 ns read numerical scatter as settling at ss_hot.
  With the step limited to 1.5 ns in place of 1 ns the deck took 65,910 to 86,300
  iterations against 90,838 to 103,616, and read 0.05 us at tt, ss_cold and ff_cold as
  before, but 0.83 us at ss_hot, where the first integrator's common mode moved by -4.46 mV
  when chop_en rose against -0.18 to +0.17 mV at 1 ns (design runs). The deck keeps 1 ns.

The phases deck's gaps could not be held to 0.1 ns, not even by the deck itself.
  Six bursts 30 degrees apart at 670 MHz, on while ph2 was low and for a few nanoseconds
  around each rising clock edge, held the step at 0.249 ns there, and the rest of each
  period ran at 2.5 ns. The deck took 12,028 to 19,965 iterations against 27,297 to 32,064
  (236,904 against 452,226 over the 16 runs here and on the drawn core), and ph2 came
  within 0.42 ns, but the shorter gap moved by +0.131 ns on the drawn core at ss_cold and
  1.98 V (5.697 against 5.566 ns), and the gap from ph2 to ph1 by +0.218 ns here at tt and
  1.98 V (6.282 against 6.064 ns). The trapezoidal rule does not see a burst faster than
  half the sampling rate of the coarse step, so such a burst cannot pull the step down
  before an edge. With a burst chirped from 60 MHz, which brought the step to 0.25 ns
  25 ns before each edge and reproduced the present steps across the edge, the deck took
  14,591 to 23,979 iterations (277,483) and the shorter gap moved by up to -0.228 ns
  (13.960 against 14.188 ns on the drawn core at ss_hot and 1.62 V). The present deck's
  own gaps vary by up to 0.17 ns over cycles 3 to 5 (5.647 to 5.818 ns from ph1d to ph2 on
  the drawn core at ss_cold and 1.98 V), because each edge falls between time points, so
  any change in where the steps fall moves the shortest of the three cycles by about that
  much. A 0.125 ns reference read the shorter gap 0.197 to 0.218 ns above the 0.25 ns deck
  (6.272, 5.763 and 4.715 ns here at tt and on the drawn core at ss_cold and ff_cold, all
  at 1.98 V, against 6.064, 5.566 and 4.497 ns), with ph2 within 0.114 ns, and the first
  window deck's gaps lay between the two (6.155, 5.697 and 4.581 ns). At ff_cold and 1.98 V
  here the reference stopped on a time step too small (design runs). So the gaps are known
  to about 0.2 ns, and the deck now takes the first window.

A windowed step in the chop settling deck broke the phase order at tt.
  A burst held the step at 1 ns from the fall of ph2 to about 40 ns after its rise, and
  the rest of each period ran at 2.5 ns. The deck took 72,124 to 83,793 iterations against
  90,838 to 103,616 (316,815 against 385,328) and read 0.05 us at every corner, and the
  common-mode and bias moves changed by less than the range of the samples they average
  (cm2 by 0.64 mV at tt against 1.02 mV, the most). But the trapezoidal ringing on s1off
  while ph1 is high, 10 to 33 mV at 1 ns, reached 48 mV after the coarse stretches, and in
  the fourth cycle at tt the ph1d latch cleared as ph1 fell, before s1off rose. ph2 then
  rose 51 ns after the clock edge instead of about 89, and the first integrator's common
  mode fell to 788 mV, so the start-up settling read 2.34 us against 0.78 us. At ff_cold
  it read 0.78 against 0.39 us. With 1.5 ns outside the window the deck took 95,735
  iterations at tt against 103,616 and read 0.39 us there (design runs). The deck keeps
  1 ns.

A windowed step in the chopped offset deck moved the nominal run at ss_cold by 1.6 uV.
  Four bursts in quadrature on dummy 1 fF loads forced steps of about 0.95 ns from 10 ns
  before each rising clock edge to 215 ns after it, and the step was limited to 2 ns for
  the rest of the period. The 30 tt samples and the four nominal runs took 2,110,875
  iterations against 2,174,376, and the drawn core's four runs 256,940 against 262,693.
  Every sample held (|mean| + 3 sigma read 0.3576 against 0.3578 mV), and so did the drawn
  core, but the nominal run read 1.30 against -0.25 uV at ss_cold and 0.55 against -0.41 uV
  at tt, against the allowance of 1 uV. Windows around the clock generator's edges alone,
  with 4 ns steps between them, moved sample 16 from 5.6 to -24.3 uV, because the tracking
  in ph1 and the gap after it are not quiet at this level. The small figures are near the
  deck's numerical floor. At 0.5 ns the present deck read 18.3 against 5.6 uV for sample 16,
  -16.6 against -12.5 uV for sample 3 and 5.8 against 11.0 uV for sample 29 (design runs,
  schematic). The deck keeps 1 ns over the whole period.

A windowed step in the offset deck moved 25 of its 30 samples beyond their allowance.
  With steps of about 2 ns forced from 6 ns before each rising clock edge to 122 ns after
  it and from 188 to 204 ns, and 10 ns elsewhere, the 30 tt samples took 848,401 iterations
  against 903,351. Only five samples stayed within a tenth of themselves, and sample 3 read
  -1.479 against -0.335 mV and sample 29 -0.640 against 0.598 mV. The deck's output steps
  scatter from cycle to cycle by up to 0.8 mV at 2 ns, so single samples follow the placement
  of the steps. A step limit of 1.99 ns in place of 2 ns alone moved sample 22 from 0.042 to
  -0.122 mV, and 1 ns read 0.096 mV (design runs, schematic). The deck keeps 2 ns.

The chopped offset deck's single samples do not hold at 0.5 ns.
  At 0.5 ns in place of 1 ns the 30 tt samples moved by 5.2 uV rms and by up to 12.7 uV
  (sample 16 read 18.3 against 5.6 uV, sample 1 -151.4 against -162.4 uV), and samples 3,
  8, 12, 16 and 29 moved by more than a tenth of themselves or 1 uV. |mean| + 3 sigma read
  0.3532 against 0.3578 mV, and the samples took 2,171,071 iterations against 1,928,915.
  The nominal runs read 0.21, -0.03, 1.43 and 0.23 uV at tt, ss_hot, ss_cold and ff_cold,
  and the drawn core -33.2, -43.1, -0.7 and -38.3 uV (design runs). The row figure is
  therefore known to about 5 uV, and any reading of the chopped offset must rest on the
  spread of the 30 samples rather than on one of them.

CI's work is still 770,212 iterations over its budget after the windowed and shorter decks.
  The clean-clone rehearsal of c73fe5c took 18,270,212 transient iterations against the
  ceiling of 17.5 million, in 3,770 s on a machine whose trapezoidal density deck took
  300.6 s alone. What is left is set by the switching events and the tolerances, not by
  the step limits. In the density deck by Gear's rule at tt (499,972 iterations, 58,710
  accepted and 15,668 rejected time points) the 5 ns limit binds only in the 10 ns stretches
  that hold 22 % of the accepted points, and in the extracted injection deck at tt (461,855
  iterations, 121,498 accepted and 31,185 rejected) the 0.25 ns limit binds in stretches
  that hold 27 %. The start-up deck at tt took 64,973 accepted points over 56 cycles, about
  six times what its 2 ns limit alone asks, and the sampling-instant deck spends 93 % of its
  points inside its own window and at the edges. A window of fine steps would save few
  iterations in any of them, since its bursts add points inside the windows too (design
  runs). The budget stays open (signoff/pending, ci_time).

The offset deck's cut moved the model's SNDR by up to 1 dB.
  Cut from 14 to 10 cycles, the offset deck read ota1's offset at nominal devices with the
  drawn ota1 as 22.3, 29.8, 15.7 and 14.1 uV at tt, ss_hot, ss_cold and ff_cold against
  20.6, 24.3, 16.4 and 8.1 uV. At 1 ns the 14-cycle deck read 16.5, 20.9, 14.3 and
  16.7 uV, so the cut moved the figure by about as much as the step does, and by more at
  ss_hot (5.5 against 3.4 uV). The model's SNDR
  went from 80.1, 80.0, 81.0 and 78.2 dB to 79.6, 80.0, 80.6 and 79.2 dB, its SFDR at bin 85
  at ff_cold from 80.7 to 83.9 dB (clean-clone rehearsals of ee1b676 and c73fe5c, and the
  characterisation's offset deck run again at 14 cycles and at 1 ns from the later one's folders). No
  other parameter moved but the chopped residual, by 0.2 uV at most. The 1-bit loop's
  bitstream and noise record change with any parameter, so one model run gives the SNDR to
  about a decibel, and the margin at ff_cold is read with that in mind.
