=============
Design review
=============

The design review of curvewatch worked concrete failing cases on the real kits with ngspice, and found the nine below (R1 to R9). A later review of the correlation changes added five more (R10 to R14). For each case the table gives its severity, the fix as it is built in this repository and the test or run that covers it. Where a fix, or part of one, is not built yet, the table names the row of ``signoff/pending`` that carries it until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 31 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - The antenna diodes of the IHP kit (``dantenna``, ``dpantenna``) are built for reverse bias, and ``dantenna`` has a long transit time. A transient in which one of them goes slightly forward stops with "Timestep too small".
     - blocks acceptance
     - Prepared netlists instantiate renamed copies ``dantenna_tt0`` and ``dpantenna_tt0`` whose diode models have tt = 0. The fix is listed in the header of each prepared netlist with the number of kit lines it changes. Every pad deck keeps gmin = 1e-8.
     - ``tests/test_netlist.py`` (a prepared cell differs from the kit only in the listed lines). The step-halving run of every deck kind of every pad at typ, slow and fast (``doc/method.rst``, "Step halving"). The same confirmation on the reference runs of every pad, load case and corner comes with ``plan:correlation:cases``.
   * - R2
     - On a long line, out4 slews so slowly that the pad does not reach Vmeas within a bit, so no index of that arc can be measured.
     - blocks acceptance
     - Not built yet. Load cases and bit times per pad, with a settling rule checked on the slow-corner reference, come with the correlation cases.
     - ``plan:correlation:cases``
   * - R3
     - A timing load of 50 Ω to ground with Vmeas at VDDIO/2 is never crossed by the weak pads.
     - wrong result
     - Every driver model carries Rref = 50 Ω to Vref = VDDIO/2 with Cref = 0.
     - ``ibis.check_vmeas_crossing``, which runs on every column of every candidate and of the kit file before the file is written. ``tests/test_ibis.py`` (Vmeas tests, among them the written out4 candidate of our typ run, which crosses on Vref = VDDIO/2 and misses on Vref = 0).
   * - R4
     - The fault "POWER_clamp referenced to ground" changes the die current only beyond the rails. No planned load takes the pad there, so the fault goes unseen.
     - blocks acceptance
     - Not built yet. A clamp case that overdrives the pad in its high-impedance state, and the planted fault.
     - ``plan:correlation:cases``, ``plan:faults:power_clamp_ground``
   * - R5
     - A fixed fine-grid I-V sweep of the sky130 gpiov2 pad over the whole span costs more than the CI limit on its own.
     - blocks acceptance
     - A 100 mV grid, bisected down to 12.5 mV where the midpoint estimate passes a quarter of the tolerance that the table is reduced to, with at most 400 points a sweep and one ngspice process per state and pass. The earlier rule (1 % of the pad current's full scale) never split an interval. The IHP run costs are measured and recorded. gpio_fast and gpio_slow share one high-impedance sweep, TDR run and AC run per corner, after a recorded run at typ in which the two settings' high-impedance sweeps agreed to 4.1e-15 A. Analyses that share a netlist run in one ngspice process. The gpiov2 extraction still takes 311 core-minutes (CI run of commit 16db9d0), over the budget of 60, because the fast corner's DC points need dynamic gmin stepping at nearly every point and the V-t runs must reach 160 ns to 640 ns to settle.
     - ``doc/method.rst``, "Run costs" (``make -j1 BUILD=build/cost ...`` and ``curvewatch.extract costs``) and "Fine-grid check" (``curvewatch.extract finegrid`` against a 12.5 mV sweep). ``tests/test_sweep.py`` (a split just past the tolerance and none just inside it, the worst midpoints run first at the point limit). ``tests/test_sky130_checks.py`` (the setting check just past and just inside its limit, in both orders). The gpiov2 costs and the CI time against the budget: ``doc/method.rst``, section "Costs". Both are over the budget, and the figures are given there.
   * - R6
     - Sign-off benches that each needed the merged kit file built every pad in one tree at once, ran past the time limit and formed a dependency cycle.
     - blocks acceptance
     - A bench builds and reads only ``build/ihp-sg13g2/PAD/CORNER/``, from the netlist and header that the sign-off command hands it, and writes its candidate ``.ibs`` there. Netlists are prepared before ``signoff run``. Make merges the kit file from the ``model.json`` files, and no bench reads the kit file.
     - ``tests/test_extract.py`` (two corners of one pad built side by side touch only their own folders). The sign-off run.
   * - R7
     - A coarser ngspice maximum step moves no index, because step control keeps the edges fine, and steps coarse enough to matter abort instead.
     - blocks acceptance
     - Not built yet.
     - ``plan:watch:time_step``
   * - R8
     - POWER_clamp written as the current entering through the power rail has the wrong sign, so the clamp sum check fails on every pad.
     - minor
     - Both clamps are the currents leaving through their rails, less their value at VDDIO/2, positive into the pad. Their sum must equal the pad current within 1 % or 1 µA.
     - ``tests/test_tables.py`` (diode case, sums just past the limit). ``tests/test_extract.py`` (an ngspice run of a test pad with one diode to each rail, against the Shockley equation).
   * - R9
     - The sky130 gpiov2 pad at the ss corner stops on a BSIM4 parameter check when ``ng_nomodcheck`` is not set.
     - blocks acceptance
     - Every IHP run folder gets the kit's ``.spiceinit`` with ``num_threads=1``. Every sky130 run folder gets the kit's ``libs.tech/combined/spinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``) with ``num_threads=1``.
     - The slow-corner gpiov2 benches of both settings. A pair of runs at ss with the prepared netlist, one without ``ng_nomodcheck`` (stops with "pdits = -1.14566e-05 is negative") and one with it (completes), and the same deck at typ without it (completes), recorded in ``doc/method.rst``, section "Netlist and kit traps".
   * - R10
     - A sign-off row not built yet stands in ``signoff/pending``. The run ends ``SIGNOFF OPEN``, which exits 0, and CI passes with an accuracy check on the list.
     - blocks acceptance
     - ``make test`` runs ``python -m curvewatch.pending`` before the sign-off run. It fails on a row in the sign-off command's NAME:CHECK form whose reason does not start with ``tool:``, on a ``left_out:`` row that names no known configuration, pad or corner, and on a row without a reason. The list holds only ``plan:``, ``left_out:`` and ``tool:`` rows.
     - ``tests/test_pending.py`` (a list with ``sg13g2_io:spec:out16_sink`` and two other such rows fails, one with only ``plan:`` and ``left_out:`` rows passes, a ``tool:`` row passes, garbled ``left_out:`` rows fail, and the project's own list passes).
   * - R11
     - The merged clamp tables jumped from -0.4 V to 7.2 V, which put 11 µA to 45 µA of false pad current at VDDIO/2 that no correlation case could see.
     - wrong result
     - Every reduction, of a candidate and of the kit file, keeps 0 V, VDDIO/2 and VDDIO of every corner as rows and holds each column between 0 V and its corner's VDDIO to the larger of 1 µA and 1 % of the swept value. After the text is read back, every column is compared with its corner's fine sweep at each swept voltage, and a miss stops the writer with the model, table, column and voltage named. Every column now gives 0 A at its VDDIO/2, as its fine sweep does.
     - ``tests/test_ibis.py`` (a merge whose [GND Clamp] row at the knee, -0.3 V, is dropped from the written text stops and names ``[GND Clamp] min column at -0.3 V``; the rail limit just inside and just past; every corner's rail rows kept). ``doc/method.rst``, "High-impedance current at VDDIO/2".
   * - R12
     - On out4 at fast an open line put a plateau on Vmeas, and one crossing moved by 160 ps for 5 mV. Only Vmeas was checked, and a case refused at run time left the rows instead of failing.
     - wrong result
     - Not built yet. The conditioning rule at five thresholds and run-time refusals as named failures come with the correlation cases.
     - ``plan:correlation:cases``
   * - R13
     - Two corners of out16 built the slow-corner references side by side, and the lock on the input pad's candidate covered only its last write.
     - wrong result
     - The high-impedance sweep, TDR run and AC run that gpio_fast and gpio_slow share are built whole under one lock per corner, staging included, with a key of their inputs and atomic renames, and a setting refuses a missing or stale shared result by its file name. Settling on each corner's own reference and the lock on the input pad's candidate come with the correlation cases.
     - ``tests/test_shared.py`` (two processes and two make runs side by side build once, a reader never sees a half-written file, a changed key rebuilds, a stale or missing result fails by name). ``tests/test_make.py`` (a gpiov2 bench builds only its own folder and its corner's shared folder). The rest: ``plan:correlation:cases``.
   * - R14
     - A ``left_out:`` row is never judged again, so a stale row keeps a passing corner out of the kit file.
     - wrong result
     - Partly built. The merge stops when a listed pad-corner meets every row of its figures, until the row is removed. The trial playback of every pad-corner, listed ones too, comes with the correlation of the delivered columns.
     - ``tests/test_ibis.py`` (a listed pad-corner that passes stops the merge). ``plan:correlation:cases``

A second review of the plan raised four more cases. Their resolutions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 51

   * - Case
     - What we found
     - Resolution
     - Where it stands
   * - 1
     - The columns of the kit file are not correlated, and ordering C_comp by value can pair the slow tables with the fast C_comp.
     - partly fixed
     - The merge reads its written file back and checks, column by column, that every waveform ends where the tables of that column put it on its fixture, within the end-point bound of the specification (1 % of VDDIO). So tables and waveforms taken from different corners are caught, and ``tests/test_ibis.py`` swaps the slow and fast waveforms to show that the merge stops. Playing back each written column with its written C_comp against the reference runs of its corner needs the reference runs of the correlation cases (the playback solver is built), and is written into the reason of ``plan:correlation:cases``.
   * - 2
     - The locked limits hold no correlation, replay, twin or watch rows, and no rows for out16.
     - partly fixed
     - The specification took over the replay and twin rows of out4 and tri30. The drive, end-point, replay and twin rows of out16, the twin rows of the input pad and the AC rows of every pad are the project's own, in ``signoff/sg13g2_io.toml``, with the bounds of the design. Correlation and watch rows come with those parts (``plan:correlation:indexes``, ``plan:watch:summary``).
   * - 3
     - The merge left a pad-corner out only when it stood in the pending list, whatever its figures.
     - fixed
     - The merge checks the figures of each pad-corner against every row of the specification and of ``signoff/sg13g2_io.toml`` that applies to it. A miss stops the merge unless it stands in ``signoff/pending`` as ``left_out:sg13g2_io:PAD/CORNER`` with its measured error, in which case the pad-corner is left out with a note. The locked list now holds ``left_out:*``, so such rows may be listed (``tests/test_ibis.py``).
   * - 4
     - Results that two pads share have no owner. These are the input-pad candidate for the rx_pad case, and the gpiov2 high-impedance sweep and TDR run that gpio_fast and gpio_slow would share.
     - not built yet
     - Such a result is to be built once per corner under a lock, with atomic renames, in one common folder that benches may read. The rule is written into the reasons of ``plan:correlation:cases``, ``plan:pads:gpio_fast`` and ``plan:pads:gpio_slow``.

Second calculations of the reported figures
===========================================

Every kind of figure that the sign-off command does not simulate again is compared, at one point, with a hand calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge or sense. The table lists the figures of the four IHP pads and of the two gpiov2 settings, which are the same kinds, and the test or run that does it.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Second calculation
   * - ``sink_ma``, ``source_ma``
     - ``tests/test_extract.py`` (resistive pads of known conductance, sink at VDDIO and source at 0 V, with the two resistances in both orders). At typ the locked and own rows hold every driver to the kit's documented drive strength.
   * - ``endpoint_pct``
     - It is itself the second calculation of a waveform's final value, the load line of the I-V tables. ``tests/test_extract.py`` and ``tests/test_ibis.py`` (waveforms exactly on the load line, and just past the limit).
   * - ``ccomp_ff`` of every pad, the input pad's included
     - The TDR calibration on 0.1 pF, 1 pF and 10 pF (sign-off bench ``tdr_cal`` of each kit, the sky130 one with its LTRA lines and Gear integration), and the AC analysis of the same pad (``ccomp_ac_error_pct``, at most 2 % at every pad and corner).
   * - the high-impedance sweep that gpio_fast and gpio_slow share
     - ``make setting-check`` sweeps gpio_slow on the shared grid at typ and holds it to the shared sweep within the reduction tolerance (``doc/method.rst``, "Shared high-impedance folder"). ``tests/test_sky130_checks.py`` (differences just past and just inside the limit at three kinds of point, in both orders).
   * - ``ccomp_ac_100mhz_ff``, ``ccomp_ac_1ghz_ff``, ``ccomp_ac_error_pct``
     - ``tests/test_ac.py`` (a test cell of known admittance, with a capacitor, an R-C branch and a reverse-biased junction, within 1e-4 at every frequency; tri30, the input pad and out4 at typ against their own TDR run within 2 %).
   * - charge over the swing (``extract swing``, no row)
     - ``tests/test_ac.py`` (the junction capacitance of the test cell against its formula at seven biases, and the trapezoidal mean).
   * - ``replay_pct``
     - ``tests/test_playback.py`` (an RC step into a capacitor and a package of known resistance and capacitance, against their closed-form responses). The twin is the second simulation of the solver.
   * - ``twin_vdiff_pct``, ``twin_cross_ratio`` of the drivers
     - They compare the solver with an ngspice twin, which is itself a second simulation. ``tests/test_twin.py`` (the twin against the solver on hand-made drivers, and a twin with another package, which must fail).
   * - ``twin_vdiff_pct``, ``twin_cross_ratio`` of the input pad
     - ``tests/test_playback.py`` (the source's corner points against their formula, a C_comp-only die behind a line against the closed-form RC response, resistive clamps settling on their divider in both orders). ``tests/test_twin.py`` (solver against ngspice on a synthetic Input model overdriven past both rails, and a twin with a 20 Ω source that must fail).
   * - written I-V tables against the device (``extract finegrid``, no row)
     - ``tests/test_sweep.py`` (rows every 100 mV of a parabola miss a 12.5 mV sweep by I''h²/8 at their midpoints, and the worst point is picked in both orders).
   * - high-impedance current at VDDIO/2 as written
     - ``tests/test_ibis.py`` (a written column 1.05 times the rail limit off at 1 V fails, 0.95 times passes, and the interpolated current is read back).
