Design failures
===============

Each failure below was met in simulation of the schematics (junction areas and estimated wire loads) while the receiver was built. The logic notes (``doc/notes_logic.md``) keep the failures of the correlator in more detail.

Benches
-------

Every deck ran at 1.2 V
   The deck benches declared ``.param vdd=1.2`` for running on their own. signoff writes the corner's ``.param vdd`` at the top of the run deck, and ngspice takes the last definition, so ``squarer_law``, ``rectifier_dr4``, ``psr_idle``, ``psr_energy`` and the loop benches ran at 1.2 V at slow_cold and fast_hot as well. The first cut's figures at those corners are therefore at the corner's process and temperature but not its supply. The decks now take ``vdd`` from signoff alone, and are run through ``signoff sim``.

Input pair and first rectifier
------------------------------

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

   The rectifier was redesigned after these attempts.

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

Comparator
----------

One starved stage
   With a single current-starved inverter, ``det`` settled at 0.09 V when the energy sat just above the threshold, because drain-induced barrier lowering in the mirror and trim devices leaves node ``x`` with little gain. Three starved stages now follow ``x``, and the hysteresis switch closes the loop from ``det``.

Bias generator
--------------

Second zero-current state
   With a cascoded master diode, and the cascode gate line fed from the NMOS side, the generator stayed off at tt and slow_cold even with its start-up device, because the cascode gate sat at vdda. The master diode and the feeds of the NMOS master and of the NMOS cascode diode are now uncascoded, so only the common-gate bias needs the start-up device.

Wide single fingers
   A 100 um single-finger PMOS needs 0.48 V at 300 nA where the same device in ten fingers needs 0.22 V, and the tail gave 180 nA instead of 300 nA. Every device now has fingers of 10 um or less.

Integration
-----------

Standing current of the filter not connected
   The filter's bias pin reached no device, so the filter diode turned off at zero input. The bias generator now sinks the standing current from the filter node itself, and the pin was removed.

Standard-cell port order
   ``sg13g2_buf_1`` lists its output first, so the first top level drove ``det`` from the buffer. The instance now follows the cell's port order.

Bench source impedance
   Bench current sources with 100 Mohm to vdda added 5 nA to each squarer input, which looked like a dynamic gain error of 1.5 to 5. Bench sources at the nA level now have 10 Gohm, which stands for a cascoded mirror.

Time step too small
   Some mismatch samples and the trim threshold runs at slow_cold and fast_hot stopped with "timestep too small" at node ``ibias``. The runs now use ``rshunt=1e12`` and ``chgtol=1e-16``. The 1 Tohm shunts add 1 pA at most to any node.

Trim range off centre
   With a 4 nA comparator reference the trim search chose code 7, the top of the range, at tt. The reference is now 6 nA, and the search picks code 4 at tt and slow_cold.
