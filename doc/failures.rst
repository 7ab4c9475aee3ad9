Design failures
===============

Each failure below was met in simulation of the schematics (junction areas and estimated wire loads) while the receiver was built. The logic notes (``doc/notes_logic.md``) keep the failures of the correlator in more detail.

Benches
-------

Every deck ran at 1.2 V
   The deck benches declared ``.param vdd=1.2`` for running on their own. signoff writes the corner's ``.param vdd`` at the top of the run deck, and ngspice takes the last definition, so ``squarer_law``, ``rectifier_dr4``, ``psr_idle``, ``psr_energy`` and the loop benches ran at 1.2 V at slow_cold and fast_hot as well. The first cut's figures at those corners are therefore at the corner's process and temperature but not its supply. The decks now take ``vdd`` from signoff alone, and are run through ``signoff sim``.

Ten tanks under a 10 fA tolerance
   ``benches/damper.sp`` holds ten tanks, each with the pair and the damper, in one transient. Under the project's abstol of 10 fA it stopped at 0.2 ns with "timestep too small" at the node that carries I1 - I2 to the strong-field flag, while nine of them ran. The flag's input was cut from 1 mV to 10 uV per nA and its envelope given a resting level, which changed nothing. The bench now sets abstol to 1 pA, far below the pair's currents, and the resting level was removed.

Gate charge integrated from saved steps
   The damper bench first took the charge of each ``damp`` edge with ``meas integ`` over the current of an ammeter in the gate line. At tt it read 14.4 fC on the rising edge and 17.9 fC on the falling one, and the figures moved by half when an unrelated part of the deck changed, because the 10 ns edge spans only a few saved steps. The gate current is now integrated on 1 pF inside the circuit, which gives 9.26 fC and 9.27 fC.

Input pair and rectifier
------------------------

Threshold sinks sized by width
   The rectifier's threshold sinks were first sized by width (9.2 um and 6.8 um against a 2 um reference) and gave 88 nA instead of 46 nA and 34 nA. Narrow lv NMOS carry far more than their width predicts (inverse narrow-width effect), so every ratio is now made of repeated units.

Both outputs on at rest
   With equal units, a 10 um NMOS with 1 V across it carried 45% more than its diode, the lower threshold exceeded the upper one and both outputs conducted 2 nA at rest. The lower threshold then used 2 units against 4.

Clipped sourcing half
   With an output gain of 1 the sourcing half clipped at the lower threshold (30 nA), so the 10 mV ratio fell to 0.86. The output devices got 2 units.

Oscillation at 500 kHz
   A gain of 4 with 16 um2 sense mirror devices oscillated, because the pole at the sense node sat near the crossover. The sense mirror was cut to 1 um2 devices, the gain to 2, and the summing node's capacitor became the dominant pole.

Wide single-finger PMOS
   A 40 um wide single-finger PMOS carried 2 nA where scaling predicts about 90 nA. Every wide PMOS is split into fingers of at most 5 um.

Tail on the wrong net
   The pair's tail resistors first ended on a net ``tail`` that was not the pin ``ib_tail``, and the tank bench showed the tail at 31 V. The net now carries the pin's name.

Common mode chosen from the wrong threshold
   The lv PMOS conducts 1.3 nA at a source-gate voltage of 0.2 V (W = L = 2 um, tt), not at 0.7 V. ``vcm`` was chosen from the measured 0.19 to 0.36 V at 150 nA.

Bench sources with 100 Mohm
   Bench current sources with 100 Mohm in parallel added about 10 nA to the rectifier's bias pins near 0.13 V and 0.3 V below the rail. Bench sources at the nA level now have 10 Gohm.

Standing output at fast_hot
   In the steering rectifier of the first cut, the sinking output devices rest near zero gate-source voltage. At fast_hot they leak about 1 nA each, and the servo settles where both halves leak equally, so the rectifier gave about 10 nA at zero input, whose energy sat above every trim threshold. ``det`` stayed high and the 10 mV frame never woke. The following changes to that rectifier were tried and not kept:

   - The source of the sense device on the raised source node of the sinking devices degenerated it by the output current itself, and the 4 mV ratio fell to 0.02.
   - A raised source node fed by its own copy of the sense current latched the loop (2 uA at zero input at tt), most likely because the sinking devices left saturation with the summing node at 0.12 to 0.19 V.
   - Shorter output and diode devices raised the phase margin above 51 degrees but raised the fast_hot leakage to 17.8 nA.
   - A larger summing-node capacitor raised the phase margin by 4 to 7 degrees but cut the 4 mV ratio to 0.67 at tt and 0.08 at slow_cold.
   - Sizing alone cannot fix the leakage, because the lv NMOS units leak mainly through a part that barely scales with W/L, while 100 mV of negative gate-source voltage cuts it about 47 times.
   - A raised source node held by an NMOS diode cut the fast_hot idle output to 1.5 nA, but the diode halved the sense gain and the 4 mV ratio at tt fell to 0.03.
   - A raised source node pulled up by a wide NMOS with its gate on its source met every rectifier figure with the summing node at 0.45 V, but the pair's drains then left saturation and its peak at 10 mV fell from 29.7 to 21.7 nA.
   - With the summing node at 0.33 to 0.39 V the pair kept 29 nA, but at fast_hot the cell had a second stable state with about 1 uA in the outputs.
   - A PMOS current limiter in series with the sense copy removed the latch, but left the sense copy in triode, and the 4 mV ratio at tt fell to 0.40.

   The rectifier was redesigned after these attempts. Its second form keeps the steering core and moves every device on the sinking gate line ``gn`` to thick-oxide nMOS, which leak picoamps at zero gate-source voltage at fast_hot, where a thin-oxide unit of any size leaks about 1 nA. The designs compared on the way are below.

Thin-oxide mirror idling at fast_hot
   A diode-connected lv nMOS mirror at zero input leaves its copies at zero gate-source voltage with about 11 nA per 4/5 um unit at fast_hot. A raised source does not help a diode, whose drain follows its gate, and a cascoded copy still leaks about its full zero-bias current.

Precision rectifier with thin-oxide sinking half
   The textbook precision rectifier with a thin-oxide mirror on its sunk half and a raised source rested at 0.14 nA at tt but 36.6 nA at fast_hot.

Hybrid rectifier
   Drivers into mirrors outside the loop, with a folded input and a thick-oxide sunk half, rested at 1.7 nA at fast_hot and delivered a mean square of 0.05 to 0.30 of the ideal at 4 mV at tt. An undecoupled bias on the folding common-gate device lost about 23% of I1 - I2 at the pair's drain node.

Summing node lifted without a cascoded I2 mirror
   With ``i1`` lifted to 0.44 V, MI2O's drain sat 0.25 V above MI2D's, the servo ran out of range and 2.8 nA remained at zero input at tt.

Unequal servo copy ratios
   With servo copies of about 1/75 on one half and 1/1600 on the other, the servo parked the rest point at one edge of the dead band, and the 4 mV signal never crossed it (mean square 0.001 to 0.015 of the ideal). Both copies are now one tenth.

Budget-size mirror units on the steering gate lines
   Output units of 10 um2 (pMOS) and 20 um2 (thick oxide) on ``gp`` and ``gn`` needed too much charge at each zero crossing, and the 4 mV mean square fell to 0.0004 of the ideal at slow_cold. The mirror units were cut to 3 um2 and 12 um2, which misses the mismatch budget.

Drawn mirror shorted to the substrate
   After rect_mirror changed to 1 um wide pMOS and thick-oxide nMOS units, the drawn cell came out with vdda shorted to vssa, ``da`` and ``ga``, and every bench on the extracted core stopped with an extraction error. The layout script drew each cell over the view of the previous run, because Magic reads a ``.mag`` still on disk and deleting the top cell's selection leaves its instances. The script now deletes the old views before it draws, and it exits 1 on any error, since Magic exits 0 after a script error.

Ring join past the end of a metal3 track
   The substrate ring joined the vssa track one column past the track's end, so the via had too little Metal3 enclosure (M3.c1). The join now sits left of every link and counts towards the track's length.

Servo started at the rail
   With the servo capacitor returned to vdda, a start from zero left the servo node at the rail, and it slewed at about 0.5 mV/us. The energy stayed at 46 to 50 nA for 0.3 to 0.5 ms after power-up and took about 0.8 ms at tt to reach its rest level, so ``det`` was high for 1.1 ms at tt and the whole 2.5 ms record at fast_hot. The capacitor now returns to the gate of MS2, so the servo starts balanced and settles in about 50 us.

Zero alone on the summing node
   A 1.5 Mohm zero on the 0.4 pF summing node raised the loop's margin by 10 to 15 degrees but cut the 4 mV mean square at tt from 1.21 to 0.52 of the ideal, because the overshoot of the low-margin loop had been hiding the dead-band loss. A 0.1 pF summing capacitor with 2.7 Mohm and a limiter under MA is kept.

Limiter on the shared pMOS source
   A current limiter on the common source of MPA, MP1 and MP2 also starved MP2, and the loop bench found a second state with ``i1`` at the rail and both halves on. The limiter was moved to MA's source. Five limiter units bounded the sinking half at 54 nA but cut the 4 mV mean square to 0.013 of the ideal, so eight are used, which bound it only at 127 to 188 nA.

Idle energy at fast_hot from the squarer
   With both inputs open, the squarer gave 3.3 nA at fast_hot, so the zero-input energy into the comparator (4.7 nA) sat at the falling threshold of code 0, ``det`` stayed high through the off bits and the 10 mV frame did not wake there. The s34 driver MS (thin oxide, 1/1) rests with its gate at ground and leaks 3.3 nA, and M3 cannot supply it with iin2 starved, so all of it flows through M4 into ``iout``. A 1/4 driver still leaked 2.0 nA and a 0.3/4 one 1.2 nA. Two and three stacked 1/1 drivers left 1.6 nA and 1.1 nA. A thick-oxide 2/1 driver behind the 0.3/48 follower idled at 15 pA, but at slow_cold it needed g3 near 0.57 V, iin2 clipped at the 1.08 V rail and the law fell to 0.41 of the ideal at 10 nA. MS is now a thick-oxide 6/0.5 device behind a 4/0.5 follower, which idles at 0.16 nA at fast_hot and keeps the law error at 3.4% at slow_cold (squarer bench, extracted).

Followers on the steering gate lines
   The gate lines ``gp`` and ``gn`` were driven through source followers biased with 40 nA from ``ib_servo`` and ``ib_rect``, and MDP and MDN took their gates from the driven lines, so that larger output units would not load the steering nodes. Each follower sets its line one gate-source voltage away from the steering node, so at slow_cold the sunk-side node had to rise to about 0.85 V of the 1.08 V rail before ``gn`` reached the 0.5 V that the thick-oxide units need there, and the node still carried 60 to 150 fF of drain junctions and follower gate. With the 3 um2 and 12 um2 units the 4 mV mean square at ss, 0 C and 1.08 V (schematic mirror) fell from 0.61 to 0.36 with 4/1 um followers and to 0.21 with 1/0.5 um followers. With the two-unit sense copies described below it was 0.23, and at tt the loop had no gain at +1 nA. The lines are not buffered, and the output units stay at 3 um2 and 12 um2.

Wider sense device
   MA of 2/2 um raised the 4 mV mean square at ss, 0 C and 1.08 V (schematic mirror) from 0.61 to 0.77, but cut the loop's margin at tt from 43.9 to 42.1 degrees. With the two-unit sense copies, MA of 2/2 um and of 1/5 um left the loop without gain at +300 nA at slow_cold, and the 2/2 um device also at several offsets at fast_hot. MA stays 1/10 um.

Limiter of sixteen units
   Sixteen limiter units under MA lifted the 4 mV mean square at ss, 0 C and 1.08 V to 1.01, but the margin at tt fell to 34 degrees, with or without the two-unit copies. The limiter sits in triode at rest and degenerates MA, so it sets part of the loop gain. Eight units are kept.

Sunk-half diode of three units
   Three diode units on ``gn`` (gain 2/3 into MB1 and MB2) gave 51 to 56 degrees, but the 4 mV mean square at ss, 0 C and 1.08 V (extracted mirror) fell from 0.70 to 0.66, and at slow_cold the loop had no gain left at +300 nA (0.97 at 1 Hz), so the loop bench stopped without a figure. A limiter of nine units or a third unit of 12/2 um did not restore it. Two units are used.

Five threshold units on gp
   Five MTHP units narrowed the dead band and gave 0.92 at ss, 0 C and 1.08 V, but at fast_hot, 70 C and 1.32 V the sourced threshold rose above the sunk one, both halves conducted and the output at zero input was 4.4 nA.

Cascoded threshold units on gp
   A 10/0.5 um cascode with its gate on ``i2`` held the drains of the ``gp`` threshold units near 0.1 V, so that their current no longer followed the supply. Six units gave 0.68 at ss, 0 C and 1.08 V (extracted mirror), no better than four uncascoded units, because at slow_cold the units then sat at the edge of triode. Six and a half units gave 0.77 there, but 1.32 nA at zero input at fast_hot, 70 C and 1.32 V, since the dead band also narrows with process and temperature.

Slow steering gate lines
   The 4 mV mean square fell to 0.29 of the ideal at slow_cold, 0 C and 1.08 V, because ``gn`` must swing to about 0.5 V there across four 12 um2 thick-oxide gates, and only MA's current above the 40 nA threshold charged it. The loop's margin (43 degrees at tt) was set by the poles of ``gp`` and ``gn`` at 1 to 5 nA. Each sense copy is now two units, against thresholds of seven units on ``gn`` and four on ``gp``, and each half's diode is two units. The lines charge twice as fast and each diode's pole is twice as high, while the gain from MA's current to each half's output stays two. The servo copy MPV is 0.5/7.5 um, so ``gp`` carries less gate area, and RZ is 3.7 Mohm. The margin is 47.9 degrees or more at every corner, the 4 mV mean square is 0.69 to 0.98 of the ideal and the 10 mV one 0.75 to 1.00 (extracted mirror). Both rows still miss at 1.08 V, because the four ``gp`` threshold units sink less with less voltage across them, which widens the dead band, while at 1.32 V the band is already as narrow as the output at zero input at fast_hot allows (0.77 nA). The faster crossing also lowered the spread of the 10 mV energy over mismatch from 0.106 to 0.079 on the first 10 samples, and to 0.096 on 30.

Squarer
-------

M3 out of saturation
   With the drain of M3 driving the gate of the source driver MS directly, M3 had only 11 mV across it, and the output at 5 nA was five times the square law. The gate of MS is now driven through a follower and a PMOS diode, which put the drain well above the source.

Drain-induced barrier lowering
   The lv NMOS changes its current by about 40% per volt of drain voltage even at L = 4 um. The output moved by a factor of 1.9 when the filter node went from 0.3 to 0.8 V. All four loop devices now have cascodes with one gate line. Their drains then differ by UT ln of the current ratios, which obey the same loop law, so the error cancels around the loop.

Self-cascode loop devices
   Composite loop devices with a 0.25 um top device were tried in place of the cascodes. Short-channel effects in the top device made the law error 16%, so they were dropped.

Cascode bias collapse at fast_hot
   A cascode gate line made of NMOS diodes fell to 0.2 V at fast_hot, and the law error reached 30%. The cascode line now has a W/L 0.015 shift device, and the loop devices are W/L 10 at L = 0.5 um.

Headroom at slow_cold and 1.08 V
   A follower and a PMOS diode in the drive path gave enough room at fast_hot, but at slow_cold they lifted the input node to 1.19 V at 30 nA. In the whole receiver the input clipped at the rail, the energy stayed near 10 nA and the 10 mV frame did not wake. The law bench had hidden this, because its ideal input sources could drive the node above vdda. The bench now feeds the squarer from a PMOS mirror, and the drive is a single W/L 0.0075 follower, which stays below the rail at slow_cold and still gives the cascodes room at fast_hot.

Phase margin of the drive loops
   Without compensation the drive loops had 36 to 40 degrees at Iin of 5 and 40 nA. A cap_cmim of 4 um by 4 um on each input node brings them to 55 degrees or more at every corner.

Cascode line collapse at fast_hot
   After the loop devices grew to 22.5 um2, the cascode gate line made of three stacked diodes sat at 0.24 V at fast_hot and 0.89 V at slow_cold, so the loop devices left saturation at fast_hot. The line is now driven from ``iref`` by a follower (MFG), so the threshold terms cancel and the loop drains sit 0.05 to 0.2 V above their sources at every corner.

Loop gates at ground at fast_hot
   With the s12 source device MT as a diode, the gate line ``a`` sat at 0.01 V at fast_hot, and lifting it pushed ``iin`` to the rail at slow_cold. MT's gate is now on ``b``, which holds s12 near 0.12 V at every corner.

Ringing through the b loop
   With MT on ``b``, s12 was held only by the b loop, which rang near 500 kHz, and the a loop kept 2 to 8 degrees at 5 nA. About 7 pF of cap_cmim on s12 made it an AC ground and gave the b loop 47 degrees at 100 nA. After the s34 driver moved to thick oxide, the drawn cell's b loop kept 43.0 to 44.0 degrees at 100 nA. A larger capacitor on ``iref`` (21 um square) lowered it to 42.7 degrees and a smaller one (7 um) to 43.7, while eight s12 units (about 9 pF) give 48.1 degrees or more at every corner.

Cascode pole at low current
   The cascode-node pole and the crossover both scale with the input current, and the a and s34 loops kept 4 to 10 degrees at 5 nA. Input capacitors and a feed-forward capacitor from ``iin`` to ``a`` restore the margin, at the cost of the bandwidth at 12 nA (about 0.1 MHz extracted, against the plan's 1 MHz, and a dynamic gain of 0.85 at 12 nA peak).

Dynamic gain at 125 kHz
   ``benches/squarer_dynamic.sp`` feeds both inputs with a full-wave rectified 125 kHz current and compares the mean output with the mean of Iin times Iin2 over Iref. The drawn squarer delivers 0.83, 0.85 and 0.91 of it at 5, 12 and 30 nA peak at tt (0.82 to 0.90 at slow_cold, 0.85 to 0.90 at fast_hot), and 0.98 to 1.03 with a 12.5 kHz carrier at tt, so the loss is the drive loops' bandwidth. Removing the input capacitors gave 0.83 at 12 nA, removing the feed-forward capacitor 0.84, and two or four times the follower current 0.84 and 0.85, so neither the compensation nor the followers set it. The loop devices' own transconductance at 12 nA against their gate and drain capacitance is left, and the pole at 12 nA stays near 0.1 MHz against the plan's 1 MHz. The trim absorbs the loss at the threshold level, and the 4 mV and 10 mV energies differ from the square law by about 7%.

Followers too narrow to draw
   The kit's generator left too little Metal1 area and spacing on a 0.15 um finger (M1.d, M1.b). The followers are now 0.3/48 and 0.3/40.

Layout shorts
   In the first drawn core, capacitor plate stubs shared metal2 columns with gate stubs, which shorted ``ib_sq`` to ``vssa``, and substrate-tie stubs overlapped source strips. Plate stubs now run on metal4, and the ties join their rail between devices. Padded vias also made M2.b and M3.b notches, so bare cuts are used where a stub crosses its track.

Comparator
----------

One starved stage
   With a single current-starved inverter, ``det`` settled at 0.09 V when the energy sat just above the threshold, because drain-induced barrier lowering in the mirror and trim devices leaves node ``x`` with little gain. Three starved stages now follow ``x``, and the hysteresis switch closes the loop from ``det``.

Trim sources sized by width
   The trim sources of each half were single devices 1, 2 and 4 um wide at L = 8 um. The rising thresholds at tt rose by 1.76, 1.48, 1.78, 1.07, 1.79, 1.50 and 1.80 nA from one code to the next, so the step from code 3 to code 4 was 40% short, and the wide devices drew one mismatch value for several units. Every threshold source is now a unit of its own.

Trim at the bottom of the range
   With 1/8 um units (Iu about 0.8 nA at tt) the rising thresholds of codes 0 to 7 were 6.4 to 17.5 nA at tt and 6.6 to 18.7 nA at fast_hot, against an energy at 4 mV of 4.6 to 5.7 nA over the corners. The search chose code 0 at every corner, and the trimmed threshold was 4.69 mV at tt, 5.40 mV at slow_cold and 4.30 mV at fast_hot. With 1/20 um units the thresholds at tt were 3.33 to 8.24 nA, which put the 4 mV energy at code 2, on the lower edge of the middle codes. With 1/25 um units (2.82 to 6.71 nA at tt) the search chose codes 3, 1 and 4 at tt, slow_cold and fast_hot, with 4.02, 3.96 and 4.00 mV.

Falling threshold at the zero-input energy
   With the 1/25 um units alone the 10 mV frame did not wake at slow_cold. The zero-input energy there is 1.49 nA, most of it the filter's 1 nA standing current, and the falling threshold (half of 3.19 nA at the trim conditions) lay just above it. ``det`` fell 272 us after the field went off, 22 us into the next bit. At fast_hot the zero-input energy in the frame is 7.7 nA, and ``det`` stayed high from the start. Four more units now feed ``x`` at every code and stand for the standing current, so the falling threshold is half the rising one in signal energy. With the offset and 1/30 um units the thresholds at tt were 3.41 to 6.68 nA, which put the 4 mV energy at code 2. With 1/33 um units the search chooses code 3 at tt, and the frame wakes at all three corners.

Redrawn netlist in another device order
   The comparator, ``gm_pair`` and ``lp_filter`` were redrawn with wires, and their netlists first listed the same devices in a new order. ``psr_idle`` at tt then gave -1.871 nA of zero-input energy instead of -1.799 nA, because that bench reaches its operating point through the transient fallback, whose path depends on the order of the matrix. The redrawn schematics keep the old device order, and the bench gives the same figures as before.

Thin-oxide input mirror at fast_hot
   At fast_hot the zero-input energy read 7.7 nA on ``iemon`` and in the comparator, while the squarer gave 0.17 nA and the filter's diode 1.2 nA. The nMOS copies of the filter's monitor (MN, MNO) and of the comparator's input (MEN, MEO) rest with 30 to 80 mV on their gates, and a thin-oxide copy there leaks several nA at 70 C whatever its size. Both mirrors are now thick-oxide 4/8 um devices (32 um2 each, against 7 mV um of VT mismatch in thick oxide), and the zero-input energy reads 2.0 nA at fast_hot and 1.04 nA at slow_cold. Without the leakage the copy of ``e`` onto ``x`` fell by about a third, the search chose codes 0, 0 and 1 with the 1/33 um units, and the units were lengthened to 1/47 um. The search now chooses codes 4, 2 and 6 at tt, slow_cold and fast_hot, with rising thresholds of 4.03, 4.08 and 4.03 mV (wake benches, extracted core). Those thresholds came from a threshold bench that read high on a fast ramp, and the units are now 1/30 um ("Trim thresholds read on a fast ramp").

det high at power-up
   With the rail ramped from 0 V in 10 us, the comparator's threshold and starve currents stay off until the bias generator has started (about 100 us at slow_cold). Node ``x`` then rests near ground, which reads as energy above the threshold, and the starved stages float, so ``det`` sat at 0.56 V for 98 us at slow_cold and reached 0.63 V at tt (power-up record). A 3/3 um cap_cmim on each stage output, to the rail of that stage's rest state, holds ``det`` low until the bias arrives (63 mV peak at slow_cold with 30 fF). At fast_hot and code 0 this is not enough, and the power-up record still shows ``det`` high for 98 us. There the rest energy rises to 2.97 nA within 20 us, close to the rising threshold of code 0, while the comparator's bias line, which carries about 7 pF of threshold-unit gates, takes about 150 us to settle, and the stages' leakage at 70 C charges the capacitors within 100 us. At code 6, which the trim search then picked at fast_hot, ``det`` peaked at 0.58 V of the 1.32 V rail and did not switch. With the threshold units shortened to 1/30 um ("Trim thresholds read on a fast ramp"), the power-up record shows ``det`` peaking at 0.59 V at code 0 and at 0.09 V at code 5, which the search now picks at fast_hot, and never above half the rail, so the case is closed with 70 mV of margin at code 0.

Output stage tripped by the power-up rise
   A stage 4 whose pull-down starve (50 nA) outweighed its pull-up starve (22 nA) tripped with stage 3 near the nMOS threshold, about 0.3 V at fast_hot. During power-up at fast_hot and code 0, stage 3 rose to 0.56 V without a decision, and ``det`` went high for 18 us (the comparator with the whole front end, 10 us ramp, schematics). Stage 4 now trips where its weak pull-up MIP4 gives way to its pull-down, with stage 3 at 0.57 to 1.00 V over the corners.

Stage 4 hovering at fast_hot
   A stage 4 with an unstarved 0.5/0.5 um pull-up and a 50 nA pull-down tripped with stage 3 at 1.08 V at fast_hot, where stage 3 creeps towards the rail, and then hovered near 0.2 V. The next inverter sat near mid-rail for about 0.3 us, and each rising edge on a slow ramp drew about 3 pC beyond the charge of the load. The keeper from stage 5 now takes stage 4 to a rail as soon as stage 5 moves.

Keeper that latched at low supply
   A keeper that pulled stage 4 down from stage 5 (an nMOS starved from ``nb``) latched the wrong way on a 1 ms ramp at fast_hot. Below about 0.2 V of supply, leakage raised stage 5, the keeper held stage 4 low, and ``det`` followed the rail up to 0.2 V until the bias started. The keeper now pulls stage 4 up while ``det`` is low, which is the state that the leakage at low supply favours.

Gate leakage on the threshold line
   With 36 um2 of starve and keeper gates on ``ib_cmp``, a 24/1 um pull-up starve of stage 4 among them, every rising threshold read 0.3% low at the fast process, 1.2 V and 27 C (5.812 against 5.829 nA at code 4 on the 0.25 nA/ms ramp). Feeding those gates from an ideal copy of the line restored it. Stage 4 now pulls up through MIP4 alone, and the two devices left on the line have 3 um2 of gate.

Threshold deck stopped at the trip at 70 C
   With the output stage, the model bench's threshold deck at the fast process, 1.2 V and 70 C stopped with "Timestep too small" at ``ibias`` at steps of 5 us and 20 us, just as stage 3 began to rise. The comparator without the output stage stopped the same way at 10 us. With ``trtol=1`` in both threshold decks the same case ran at every step from 3 to 20 us, and every threshold deck of the model bench ran at each corner.

Bias generator
--------------

Second zero-current state
   With a cascoded master diode, and the cascode gate line fed from the NMOS side, the generator stayed off at tt and slow_cold even with its start-up device, because the cascode gate sat at vdda. The master diode and the feeds of the NMOS master and of the NMOS cascode diode are now uncascoded, so only the common-gate bias needs the start-up device.

Wide single fingers
   A 100 um single-finger PMOS needs 0.48 V at 300 nA where the same device in ten fingers needs 0.22 V, and the tail gave 180 nA instead of 300 nA. Every device now has fingers of 10 um or less.

Copy ratios off by 10 to 13 percent
   The 2 um wide pMOS copies carried 12.8% more current for their width than the 10 um master, and the nMOS copies were ratioed by width, so the 0.15 um filter copy carried 2 to 4 times its design value. Every ratio of the bias generator is now made of equal units, with series and parallel arrays for the fractional ones.

nMOS mirrors in triode at fast_hot
   The 1/4 um nMOS units ran at 2 to 10 nA with 25 to 66 mV of gate-source voltage at fast_hot, so the master and its copies were in triode and the servo copy came out 43% high. The units are now 0.5/40 um (about 150 mV at fast_hot), and the copies' cascode line is two stacked unit diodes.

Start-up through leakage
   Without its start-up device the generator still starts at tt and fast_hot, because the common-gate device MCG leaks about 1 nA at zero gate-source voltage with ``pg`` near vdda on its drain, and the loop regenerates from that leak. At ss and 0 C the leak is about 45 pA and the cell stays dead, so the start-up device is needed, and the planted fault that removes it is caught by ``startup`` at slow_cold.

Start-up fault that stops the simulator
   With the start-up device removed (the planted fault ``bias_no_startup``), the start-up bench at slow_cold stopped at 26 us with "timestep too small" at the ammeter of the energy monitor, so the row gave no figure and the fault was not counted as caught. The dead bias generator leaves every load's nodes at picoamps. A 1 kohm resistor in series with that ammeter moved the stop to the filter's ammeter at 72 us, gmin of 1e-14 changed nothing, itl4 of 200 with trtol of 10 moved it to 74 us, and thin-oxide devices in the monitor and in the comparator's input mirror moved it to 87 and 107 us. An earlier trial of abstol 1e-13 was recorded as changing nothing, but set in the bench's own options line, which follows the configuration's, both 1e-13 and 1e-12 let the run finish. The cause is the absolute tolerance: with every branch at a few femtoamps, 10 fA is below the models' own numerical noise, so Newton never converges at an ammeter. The start-up bench now sets abstol to 1 pA, which leaves margin over 1e-13. The faulted transient then runs its 2 ms at every corner and fails the row at slow_cold (sink 0.04 nA at the end), and the unfaulted settling times stay at 114, 109 and 105 us.

Trim thresholds read on a fast ramp
   In the 30-sample frame record, seeds 13 and 25 woke at 3 mV at code 6, and with the field's amplitude ramped from 0 to 6 mV over 3 ms on the nominal schematic at code 6, ``det`` rose at about 3.4 mV, with 4.46 nA into the comparator, while the trim search claimed 5.98 nA (3.95 mV) for that code. The search's threshold bench ramped the comparator's input at 40 nA/ms. Near the trip, the comparator's threshold node slews on the small difference between the energy copy and the threshold units, so the trip lags a ramp by about the ramp's slope times that delay: at code 6 (tt, schematics, the units then 1 um by 47 um) the same bench read 5.98 nA at 40 nA/ms, 4.41 nA at 4 nA/ms and 3.87 nA in a DC sweep. A steady tone changes the energy slowly, so the receiver trips near the static figure, and code 6 sat at about 3.2 mV instead of 3.95 mV. The static thresholds of every code (1.9 to 4.2 nA at tt) lay under E(4 mV), 5.1 nA on the drawn core. The threshold bench now ramps at 0.25 nA/ms (code 4 at tt reads 5.20, 5.25 and 5.33 nA at 0.25, 0.5 and 1 nA/ms), and the threshold units are 1 um by 30 um, so that code 4 reads 5.20 nA at tt. With both changes the search picks codes 4, 2 and 5 at tt, slow_cold and fast_hot on the drawn core (4.03, 3.89 and 4.04 mV, ``signoff sim`` of ``wake_10mv`` at tt and ``wake_3mv`` at the other two), and in ``make frames_mismatch`` (schematics, code 6 from the typical process, 4.04 mV) every 10 mV sample woke and no 3 mV sample did. A DC sweep was tried as the bench and dropped: inside the hysteresis its Newton restarts land on the high branch at ff (code 3 read 6.01 nA when swept from 0 and 6.48 nA when swept from 5.5 nA). A trial deck that hung a second comparator on the same bias line read both trips at half the level, because the two reference diodes share the bias current; its figures were discarded. These runs were made by hand on copies of the benches, outside the make targets.

Integration
-----------

Standing current of the filter not connected
   The filter's bias pin reached no device, so the filter diode turned off at zero input. The bias generator now sinks the standing current from the filter node itself, and the pin was removed.

Standard-cell port order
   ``sg13g2_buf_1`` lists its output first, so the first top level drove ``det`` from the buffer. The instance now follows the cell's port order.

Bench source impedance
   Bench current sources with 100 Mohm to vdda added 5 nA to each squarer input, which looked like a dynamic gain error of 1.5 to 5. Bench sources at the nA level now have 10 Gohm, which stands for a cascoded mirror.

Settling windows of a half carrier cycle
   The gain-spread and supply-rejection benches compared the energy over 100 us before their window with the window's own. The energy keeps a 125 kHz ripple of about 30 nA peak-to-peak, and 100 us holds 12.5 carrier cycles, so the half cycle left over moved the early mean by up to 0.7% with nothing drifting (mismatch sample 15 read 0.65% over 100 us and 0.006% over 96 us). Both windows now span 12 whole cycles.

Zero-input energy still rising at 0.4 ms
   The supply-rejection bench at zero input started its ripple at 0.4 ms, but at slow_cold the zero-input energy rises from 0.03 nA to its rest level of 1.49 nA only after about 0.8 ms, so the energy drifted by 0.13 to 0.28 nA before the ripple. The ripple now starts at 1 ms, and the drift before it is 0.001 nA at slow_cold.

Time step too small
   Some mismatch samples and the trim threshold runs at slow_cold and fast_hot stopped with "timestep too small" at node ``ibias``. The runs now use ``rshunt=1e12`` and ``chgtol=1e-16``. The 1 Tohm shunts add 1 pA at most to any node.

Trim range off centre
   With a 4 nA comparator reference the trim search chose code 7, the top of the range, at tt. The reference is now 6 nA, and the search picks code 4 at tt and slow_cold.

Strong fields
-------------

Frames above 30 mV do not decode
   The 50 mV and 100 mV frames fail at every corner, and with the former correlator the 30 mV frame failed at slow_cold too (``make records_strong``, schematics). The rectifier's two halves clip at different currents, and the offset servo takes the unequal clipping as an offset and holds it after the field. In a copy of the tt frames with the servo node saved (outside the project), that node moved by 260 mV at 100 mV against 8 mV at 20 mV, and the energy stayed at 28 to 42 nA through the off bits against about 1.3 nA at rest, so ``det`` never fell. At 30 mV at slow_cold ``det`` falls 251 us after the field, longer than one 250 us off bit. The run-length correlator decodes that frame, because it settles a lone off bit that short from the rise-to-rise span. The fix, an envelope-held servo with equal bounds on both halves and a damper or AGC for the tank's ring-down, is not built, and the item stands in ``signoff/pending`` as ``strong_field_decode``.

Envelope hold below the 10 mV level
   A rectifier with both halves bounded near 64 nA (a limiter on the sunk half, set by a replica of one MDN unit) and an offset servo held while both halves peak above about 10 nA decoded the 30, 50, 100 and 300 mV frames at every corner (``make records_strong``, schematics) with ``damp`` driving the damper. The same design failed three locked rows in a clean-clone run of ``.ci/run``: ``gain_spread`` 0.132 against 0.10, ``model_agreement`` 11.5% against 10%, and ``rectifier_idle`` 4.4 nA at tt, 0 C, 1.08 V against 1 nA. The gain-spread and model benches apply the carrier from the start of the run, so with the hold level below the 30 nA of a 10 mV carrier the servo froze before it had nulled each die's offset, whose square then added to the energy. The held offset after a steady 300 mV carrier was also 0.36 mV against 0.3 mV at tt. The design was not kept. The hold level must sit above the 10 mV carrier's peaks at every corner and below the bounds, and the hold must not engage before the servo has settled at power-up.

AGC on the pair's tail
   An AGC that cut the pair's tail from 300 nA to 30 nA while ``damp`` was high did not shorten the ring-down (``benches/damper_compare.sp``, tt, pair schematic). The flag watches the very current that the AGC lowers, so ``damp`` fell 130 us after a 300 mV burst and 107 us after a 100 mV one, while the tank still rang above the threshold, and the pair's current took 236 us and 180 us to fall to the 2.85 mV level, as with no block at all. At 100 mV the reduced current also fell below the flag's fall level during the burst. Held on to the end, the AGC still needed 136 us after 300 mV, because the pair carries 77 nA peak of I1 - I2 through its capacitances at 300 mV with any tail current. A switched rppd across the tank (the damper) was built instead, and the damper of the same run took 116 us and 84 us.

Correlator
----------

Wake on frames one bit from the code
   The first correlator compared one sample a bit, at taps round(8.192 j) samples back, and tested the match at every sample. A run of n on bits lasts 8.19 n samples, so at some alignments it covered n + 1 taps, and ``det`` falls 20 to 88 us later after the field than it rises at 10 mV, which stretches every run of on bits by up to 3 samples. Code 0xFF woke on the frame 0x7F at 10 mV and tt on transistors (``wake_neighbour``, schematics), and the sweep of every code against its one-bit neighbours (``correlator_frames``) counted 21256 false wakes in 161208 frames. Wider taps did not cure it: in a scratch copy, requiring every sample within 2 of a tap to agree removed the false wakes at lags of 80/135 us but missed own frames at 62/150 us, and within 1 sample left 52 false wakes. The correlator now cuts each run of ``det`` into bits at boundaries set for its lags (``doc/notes_logic.md``).

Run boundaries centred on one lag difference
   With every boundary midway for lag differences of 0 to 88 us (44 us), the 10 mV frames decoded, but in a cycle model of the decoder (run outside the project) the 5 mV frame at tt lost its two-bit run, because its ``det`` rises 153 us and falls 88 us after the field, a difference of −66 us. Moving the one- and two-bit boundaries toward weak fields lost the model's 100 mV frame instead, whose difference is 190 us: a one-bit run there lasts as long as a two-bit run at −66 us, so no boundary holds both. The one- and two-bit boundaries now sit at 10 us, and a lone off bit shorter than 6 samples settles the high run before it from the rise-to-rise span, where the lag cancels. Both frames decode (``wake_5mv``, ``logic_bench``).

A narrow clean window no longer decodes
   The former taps decoded a ``det`` that was right only 60 us around each bit centre and inverted elsewhere. Decoding from run lengths needs ``det``'s edges instead, so the eight ``narrow_window`` cases of ``tests/logic/correlator_tb.sv`` fail. They stay in the testbench and are listed in ``signoff/pending``.

Receiver model
--------------

Each failure below was met while the model was fitted at tt, by ``signoff sim signoff/rubberwake.toml model --corner tt`` with the extracted squarer and rect_mirror.

Rectifier fitted on an ideal current drive
   The first fit took the rectifier's delivered mean square from the ideal current drive of ``benches/rectifier_dr4.sp``, which gave 0.88 of the ideal at 30 nA peak. A run of the front end at 10 mV with ammeters on the mirror outputs (tt, outside the project) gave 0.75 there, so that fit could not bring the model within 10%. The rectifier is now fitted in its place behind the pair, the tank and its own bias generator, at 4 and 10 mV.

Pair fitted as a tanh
   A tanh through the 10 mV and 100 mV peaks of the pair (32.3 and 210 nA) gives 16.2 nA at 5 mV, 5% under the 17.1 nA that the same block run measured, because the pair's chord gain already falls between 5 and 10 mV, long before the tail limits it. The model now interpolates the chord gain between the measured peaks at 4, 10 and 100 mV.

Squarer gain from a pure rectified sine
   With the squarer's dynamic gain taken from a full-wave rectified sine, the model read 10.7% above the transistors at 5 mV and 9.3% at 10 mV. The rectifier's output has a dead band around each zero crossing, whose sharp edges the squarer's drive follows less well (gain 0.79 against 0.85 at 12 nA). The squarer bench is now fed with the rectifier's fitted shape, and the model reads 6.7% and 6.2% above the transistors.

Dead band held over supply and temperature
   With the dead band fitted only at 1.2 V and 27 C, the model read 15.6% above the transistors at 5 mV at slow_cold (ss, 1.08 V, 0 C), where the rectifier's dead band widens at the low supply. The dead band is now fitted at each drift point as well, and it drifts in amperes per volt and per degree. The model then reads 13.7% above the transistors at 5 mV at slow_cold and 5.4% at fast_hot (``make model_params``). The agreement row holds at the typical corner only, where the model reads 6.7%, so the slow corner's figure is stated in the datasheet and not mended.

Model high at strong fields
   Without bounds on the rectifier's halves, the model's energy at a steady 30 mV carrier at tt was 285 nA against 188 nA from the transistors (``make records_model``). Each half now stops at its peak measured at 100 mV in the model bench (116 nA and 70 nA at tt, with I1 − I2 positive and negative), which brings the model to 270 nA, still 43% high: the front end compresses between 20 and 30 mV, before either half reaches those bounds. The model holds only at 5 and 10 mV, where ``model_agreement`` is taken, and the datasheet states the 20 and 30 mV figures.

Threshold deck stopped after det's edge at 70 C
   In CI of the planted fault ``comparator_wide_reference`` (the comparator's reference mirror drawn at 16 um), the model bench's threshold deck at 70 C (fast_hot process) measured the trip at 13.9 ms and then stopped with "Timestep too small" at 14.0 ms, so the bench exited with an error and the fault was left undecided rather than caught. Run again by hand from its run folder, the deck stopped at the same point as it was and with ``gmin`` at 1e-13, and ran through with 10 pF instead of 1 pF on ``ibias`` or with the largest step cut from 20 us to 5 us (threshold 3.4749 nA against 3.4751 nA measured before the stop; in that run ``det`` stays high, between 0.87 and 1.16 V, after the trip, and ``ibias`` holds at 108.19 mV). The pin's capacitance was kept, and ``benches/model/thresholds.sp`` now steps at most 5 us, which takes about 11 s a code.
