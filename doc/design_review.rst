Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan. A second set of cases was found later by reading the plan and the specification. Each case below was worked by hand, and the table gives the fix that the design now carries and the bench, record or pending key that covers it. A case marked open is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 1 pF pin capacitance on ``ibias`` sat on the master gate, so a 50 mV, 10 ns supply edge moved every bias current by a factor of 2 to 3 for about 1 us, and the idle energy crossed the threshold.
     - serious
     - ``ibias`` reaches the master diode only through an NMOS common-gate device, and the master gate line carries about 600 fF of cap_cmim to vdda.
     - ``psr_idle`` (toggles and ``bias_ripple_mv``), ``psr_energy``
   * - DR-2
     - Subtracting a 100 nA replica of the tail from each side left mirror mismatch as a linear error of about 1.4 nA, so the energy gain spread was about 0.17 against 0.10.
     - serious
     - I2 is mirrored onto the I1 node and only I1 - I2 is rectified, so mismatch enters as an input offset.
     - ``gain_spread`` (30 samples)
   * - DR-3
     - An input offset adds its square to the energy, and a die with more than 2 mV of offset held ``det`` high through every off bit.
     - serious
     - A gm-C servo on a 5 pF cap_cmim with a crossover near 1.2 kHz nulls the DC of I1 - I2.
     - ``stability`` (``pm_servo_deg``); ``make frames_mismatch`` (``doc/records/frames_mismatch.md``)
   * - DR-4
     - A class-AB rectifier needs about 10 nA of standing current for speed, which exceeds the signal near the threshold and collapsed the 4 mV energy.
     - serious
     - Class-B rectifier whose input node is held by a small amplifier. ``signoff sim signoff/rubberwake.toml rectifier_dr4 --corner tt`` gives 7.80 nA against 7.64 nA ideal at the 4 mV level and 19.4 nA against 19.1 nA at 10 mV (schematic, tt). At slow_cold the 4 mV ratio is 0.81, and at fast_hot a standing output of about 10 nA remains.
     - ``rectifier_dr4``, ``rectifier_idle`` (below 1 nA at every corner and at 0 and 70 C, 1.08 and 1.32 V)
   * - DR-5
     - With 15 nA at 10 mV the squarer decided at 4 to 7 nA, where its pole sat near the 250 kHz fundamental, and the dynamic gain was 13% under the DC gain.
     - serious
     - 30 nA at 10 mV, a compensated drive whose phase margin is measured at 5 and 40 nA, and a model gain taken from a rectified transient.
     - ``stability`` (``pm_square_deg``); the ``model`` bench, whose squarer gain comes from a transient with the rectifier's output shape, and ``model_agreement``
   * - DR-6
     - An inversion coefficient of 0.1 at 160 nA gave 5.5% law error after normalization.
     - serious
     - Loop devices of W/L 10, cascoded so that drain-induced barrier lowering cancels around the loop, and a law script with minimax normalization.
     - ``squarer_law`` at every corner and the law-error tests
   * - DR-7
     - Taps every 8 samples slide 41 us over a frame, so strong fields with a long ring-down were missed from about 50 mV.
     - serious
     - Taps at round(8.192 j), since replaced by run boundaries (DR-27). The datasheet states the strongest field that decodes.
     - ``logic_bench`` (bit rates off by +-2% at several phases); ``make records_strong`` (``doc/records/strong_field.md``)
   * - DR-8
     - A clear right after ``wake`` was set again by the same frame, and code 0x00 matched silence.
     - moderate
     - ``wake`` sets only on a new match, a set starts a 64-sample hold, and code 0x00 never wakes.
     - ``tests/logic/correlator_tb.sv``; ``logic_bench`` (clears at several points of a second frame, code 0x00, reset in mid-frame) and the fault ``correlator_no_reset_hold``
   * - DR-9
     - A gain range of 18 in energy against a trim span of 1.9 let a high-gain corner wake at 3 mV.
     - moderate
     - 25 to 35 nA at 10 mV at every corner, tail, Iref and trim unit from one master, trim Ith = Iu (8 + 2 code) with a nearest-code search.
     - ``no_wake_3mv`` at every corner, which prints the code and threshold in mV
   * - DR-10
     - The threshold allowance did not add up at fast_hot, and the ring-down budget used 60 us instead of 64 us.
     - moderate
     - Threshold window of 3.5 to 4.8 mV over supply and temperature, gain drift budget of +-20% of energy, timing budget from 64 us.
     - ``wake_10mv`` and ``no_wake_3mv`` print the trimmed threshold in mV

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS cascode between ``ibias`` and the master diode sets its own current, so the pin either collapses or joins the master gate.
     - serious
     - Fixed: an NMOS common-gate device with its source on ``ibias`` and its gate on a filtered bias from a copy of the master, with a start-up device that lifts the gate while the master is off.
     - ``psr_idle``; start-up record pending (``power_up_record``)
   * - 2
     - Blanking after ``wake_clr`` threw away a frame that matched during the blanking.
     - moderate
     - Fixed: no hold after a clear, only after a set.
     - logic testbench, clears at five points of a second frame
   * - 3
     - The rectifier loop measured at zero input says nothing about the loop that carries the signal.
     - moderate
     - Fixed in the bench: the loop gain is taken with I1 - I2 held at +-1, +-5 and +-40 nA. With two-unit sense copies and two-unit diodes on ``gn`` and ``gp`` the worst figure is 47.9 degrees, at +5 nA at fast_hot.
     - ``stability`` (``pm_rect_deg``)
   * - 4
     - A one-cycle clear strobe from the PMIC falls between correlator clock edges.
     - moderate
     - Fixed: ``wake_clr`` is a level held until ``wake`` falls, and passes a 2-flop synchronizer.
     - logic testbench, clears asynchronous to ``clk``
   * - 5
     - The order of the code bits was not defined, and a palindromic test code hid it.
     - moderate
     - Fixed: ``code[7]`` is sent first, and every bench uses code 0x35.
     - logic testbench (reversed code does not wake), wake benches

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - An ideal 50 nA sink drags ``ibias`` below vssa and starts any bias cell, and a start-up figure judged against its own steady value passes a dead cell.
     - serious
     - The start-up bench sinks ``ibias`` through a kit nMOS mirror output whose diode carries 50 nA, loads every bias output with its real block through an ammeter, and judges each against its design ratio to the measured sink current. The cell starts through leakage at tt and fast_hot even without its start-up device, but not at slow_cold.
     - ``startup`` at every corner; the planted fault ``bias_no_startup``, which fails the row at slow_cold; ``make records_startup`` (1 ms ramp at slow_cold, sink on 200 us after the rail)
   * - DR-12
     - Larger loop devices put about 150 fF on each drive gate line, which a 50 nA squarer cannot drive fast enough.
     - serious
     - Loop devices of two 7.5/1.5 um units each (22.5 um2), four 40 nA followers from 10 nA unit sinks (150 nA budget), about 9 pF on s12 and input compensation.
     - ``stability`` (``pm_square_deg``, all three drive loops at 5, 12, 40 and 100 nA), ``idle_current``. The drive pole at 12 nA is about 0.1 MHz against the plan's 1 MHz, open as ``squarer_drive_bandwidth``
   * - DR-13
     - Large output mirrors put slow diode nodes after the rectifier, which keep the mean but lose the mean square.
     - moderate
     - The rectifier is judged by the mean of ``iin`` times ``iin2`` through its mirrors into the squarer, against the ideal. The mirror units were made small to keep the 4 mV signal, and no gate-line buffer is used, because source followers on the gate lines cut the 4 mV mean square at slow_cold to 0.21 to 0.36 of the ideal (``doc/failures.rst``).
     - ``rectifier_ms_4mv`` and ``rectifier_ms_10mv`` at every corner and at 0 and 70 C, 1.08 and 1.32 V
   * - DR-14
     - The loops were measured only up to 40 nA, while strong fields drive 150 to 300 nA.
     - moderate
     - The squarer's drive loops are compensated up to 100 nA, and the rectifier loop is measured up to the largest current that reaches it. The rectifier's sourcing half stops near 60 nA, but its sinking half is bounded only at 139 to 190 nA, above the 100 nA where the squarer's loops are shown, so the clamp is open.
     - ``stability`` (``pm_rect_deg`` at +-1, +-5, +-40, +-55, +300 and -50 nA, ``pm_square_deg`` up to 100 nA); open as ``rectifier_clamp`` and ``strong_field_frames``
   * - DR-15
     - The energy over the threshold follows the master current to the power -0.65, so an error in the PMIC's 50 nA moves the threshold untrimmed.
     - moderate
     - The datasheet states 50 nA +-10% over 0 to 70 C for ``ibias``. The wake frames are sent with 45 nA and 55 nA at every corner, and the model's threshold is recorded at both limits.
     - ``make crossings`` (``doc/records/crossings.md``); ``make records_model`` (``doc/records/threshold_conditions.md``)

Repairs after the first transistor-level cut
--------------------------------------------

Each case below was found by reading the first cut's netlists, benches and runs. The last column names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failing case
     - Fix
     - Covered by
   * - At fast_hot the rectifier rested at about 10 nA of output at zero input, so ``det`` was high from the operating point on and the 10 mV frame never woke. ``no_wake_3mv`` passed there only because nothing could wake.
     - The textbook precision rectifier, a hybrid and the steering rectifier were compared at tt and fast_hot (``doc/failures.rst``). The steering rectifier with a thick-oxide sinking half was kept, because it alone rested below 1 nA at fast_hot (0.57 nA, against 36.6 nA and 1.7 nA).
     - ``rectifier_idle`` (``rectifier_dr4`` at every corner, 0 and 70 C, 1.08 and 1.32 V). The squarer's own idle output at fast_hot (3.3 nA from its thin-oxide s34 driver) was cut to 0.16 nA with a thick-oxide driver, and the comparator's input mirror and the energy monitor moved to thick oxide, so ``wake_10mv`` is met at fast_hot
   * - The rectifier was judged by its average, which a slow mirror node keeps.
     - The rectifier is judged by the mean of ``iin`` times ``iin2`` through its output mirrors into the squarer, against the ideal, at 4 and 10 mV.
     - ``rectifier_ms_4mv`` and ``rectifier_ms_10mv``
   * - The squarer's gain spread was 0.175 from 5 by 0.5 um loop devices.
     - Loop devices of 22.5 um2. The squarer alone now gives 0.057 over 25 seeds. The rectifier's mirror units stay at 3 um2 and 12 um2, below the budget, but its steering gate lines are charged through two-unit sense copies, and the faster zero crossing brings the whole chain to 0.096 over 30 samples.
     - ``gain_spread`` (30 samples)
   * - The rectifier loop had 41 to 42 degrees, and the loop that forces Iref through ``b`` was not measured.
     - The b loop is in ``benches/squarer_loop.sp`` at 5, 12, 40 and 100 nA, and eight capacitor units on s12 give it 48 degrees or more at 100 nA. The rectifier loop has a zero, a limiter and two-unit sense copies and diodes on its gate lines, and is measured at +-1, +-5, +-40, +-55, +300 and -50 nA, the largest sourced value with loop gain. The worst margin is 47.9 degrees.
     - ``stability``; the squarer's dynamic gain at 125 kHz is printed by ``benches/squarer_dynamic.sp``
   * - ``gain_spread``, ``psr_idle`` and ``psr_energy`` converge only through ngspice's transient fallback, so a node may be unsettled in the window.
     - Each bench prints the energy's drift before its window, averaged over whole carrier cycles, and the zero-input ripple starts at 1 ms, after the energy has come to rest at slow_cold.
     - ``gain_spread_settled``, ``psr_energy_settled``, ``psr_idle_settled``
   * - No bench showed that the self-biased bias generator starts.
     - ``benches/startup.sp`` with a kit nMOS mirror sink and a ratio judgement of every output.
     - ``startup``, the fault ``bias_no_startup``, ``doc/records/startup.md``, ``doc/records/powerup.md`` (``det`` stays below half the rail at every corner at code 0 and at the trimmed code; behind the comparator's output stage its highest peak is 2.5 mV, at slow_cold)
   * - The wake benches replaced ``.param amplitude=10m`` and ``.param trim=3`` by exact text, so a changed default would have gone unnoticed.
     - ``bench::fill`` and ``bench::set_params`` fail when a placeholder or a ``.param`` line is missing, doubled or left over, and the wake bench takes ``NAME=VALUE`` for any ``.param`` of the frame.
     - the ``deck:`` and ``wake bench:`` cases of ``tests/run.tcl``
   * - The trim pins were decoded three times, the co-simulation demo was no bench, and the front-end notes held a history of failures.
     - ``benches/trim_pins.spice`` decodes the pins once, the demo is removed (every wake bench runs the correlator through ``d_cosim``), and the history moved to ``doc/failures.rst``.
     - the wake benches and ``psr_idle``
   * - Every deck bench ran at 1.2 V at every corner, because its own ``.param vdd`` came after the corner's.
     - The decks take ``vdd`` from signoff alone.
     - every deck row at slow_cold and fast_hot

Findings of the review of the landed design
-------------------------------------------

With every locked row met, the landed netlists and benches were read and cases that no bench ran were simulated, and the revised plan was then checked by hand. The cases that are open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16, DR-23, DR-24
     - A 100 mV frame never wakes, because the servo takes the rectifier's unequal clipping as an offset. A servo held on an instantaneous level becomes positive feedback and can freeze on a DC offset, and its small copies differ by about 14%.
     - serious
     - Open. A first envelope hold decoded 30 to 300 mV but froze the servo at 10 mV and failed ``gain_spread`` (``doc/failures.rst``).
     - open as ``dr16_servo_after_strong_burst`` and ``strong_field_decode``
   * - DR-18
     - ``det`` was the comparator's 6 nA starved stage, so 1 pF of route slowed its edges to about 100 us and held the next gate in crowbar.
     - moderate
     - ``det`` leaves the comparator through a regenerative stage, a stage with a starved pull-up and two inverters on vdda. Every bench loads it with one standard-cell input and 1 pF.
     - ``det_edge`` at every corner; ``idle_current``; ``make powerup``
   * - DR-22
     - The tank alone rings down for 182 us from 100 mV and 238 us from 300 mV, which leaves no clean off-bit window.
     - serious
     - The damper (``xschem/damper.sch``) switches 52 kohm across the tank, Q about 11. An AGC on the tail was compared and rejected (``benches/damper_compare.sp``). The damper is not joined yet, because no flag drives it.
     - ``damper_off_r_lcp``, ``damper_off_r_lcn``, ``damper_off_c_lcp``, ``damper_off_c_lcn``, ``damper_ring_down_300mv``; open as ``dr22_ring_down``
   * - DR-27
     - A frame one bit from the code woke (0xFF on 0x7F at 10 mV), because a run of on bits that ``det`` stretched covered one sample tap more.
     - serious
     - Runs of ``det`` are cut into bits at boundaries set for its lags.
     - ``correlator_false_wakes``, ``wake_neighbour_no_wake``
   * - DR-17, DR-19 to DR-21, DR-25, DR-26
     - Gain spread on fresh seeds, supply ripple in bursts, every crossing, thin margins, and records on the schematics.
     - serious to moderate
     - Open.
     - ``dr17_gain_spread_fresh_seeds``, ``dr19_dr25_ripple_bursts``, ``dr20_crossing_frames``, ``dr26_records_extracted`` and the margin rows in ``signoff/pending``
