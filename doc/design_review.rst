=============
Design review
=============

The design review of curvewatch worked concrete failing cases on the real kits with ngspice, and found the nine below (R1 to R9). A later review of the correlation changes added five more (R10 to R14), and a review of the die network, of CI's sample of the second kit and of the kit file's columns nine more (R15 to R23). A DC sweep of the input pad added R24. For each case the table gives its severity, the fix as it is built in this repository and the test or run that covers it. Where a fix, or part of one, is not built yet, the row says so and names the row of ``signoff/pending`` that carries it, or says that none can, because the locked list of the specification holds none for it.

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
     - ``tests/test_netlist.py`` (a prepared cell differs from the kit only in the listed lines). The step-halving run of every deck kind of every pad at typ, slow and fast (``doc/method.rst``, "Step halving"). The reference runs of every IHP pad, load case and corner finish at their steps of 7.7 ps and 1.175 ps with ``trtol=1``, ``reltol=1e-4`` and the T line's breakpoint control at ``rel=10 abs=10`` (``doc/method.rst``, "Reference runs"), and so do their quarter-step runs in the transient settings study, in which every waveform stays within 0.1 % of VDDIO and every index within a fifth of its bound ("Transient settings"). The step study at the earlier 23 ps found no index moving by more than 0.069 of its bound ("Reference step study").
   * - R2
     - On a long line, out4 slews so slowly that the pad does not reach Vmeas within a bit, so no index of that arc can be measured.
     - blocks acceptance
     - Lines, loads, sources and bit times are set per pad in ``config/loads.toml`` by the case search of 2026-12-20 (``doc/method.rst``, "Case search"), which gave out4 a 0.15 ns open line with 25 ns bits. Settling is checked on each corner's own reference. Over the second bit of every two-bit run the probe must stay within 2 % of VDDIO of its DC level. An index that cannot be produced, and a case that breaks a rule, is a named failure of its arc and counts in ``corr_failed_arcs``, never NA and never a crash.
     - ``tests/test_indexes.py`` (settling just inside and just past 2 % of VDDIO, and a missing crossing, level or Vt crossing failing by name). ``tests/test_reference.py`` (every configured case has one receiver kind, an aborted case fails by name while the others run, a run that ends before the pattern fails). ``tests/test_correlate.py`` (failed entries and rule breaks count as failed arcs). In the development run of ``make ibis report`` at commit de7fa47 every case of every IHP pad settles at every corner.
   * - R3
     - A timing load of 50 Ω to ground with Vmeas at VDDIO/2 is never crossed by the weak pads.
     - wrong result
     - Every driver model carries Rref = 50 Ω to Vref = VDDIO/2 with Cref = 0.
     - ``ibis.check_vmeas_crossing``, which runs on every column of every candidate and of the kit file before the file is written. ``tests/test_ibis.py`` (Vmeas tests, among them the written out4 candidate of our typ run, which crosses on Vref = VDDIO/2 and misses on Vref = 0).
   * - R4
     - The fault "POWER_clamp referenced to ground" changes the die current only beyond the rails. No planned load takes the pad there, so the fault goes unseen.
     - blocks acceptance
     - Every IHP pad has a clamp case. An ideal source behind 15 Ω steps between 0 V and VDDIO at the far end of a 1 ns line into the pad held still (tri30 with ``c2p_en`` low, out4 and out16 driving low, the input pad as it is), and the die goes past both rails (tri30 at typ reaches 4.43 V and -1.34 V in its reference in the development run of ``make ibis report`` at commit de7fa47). The plan's 10 Ω broke a case rule on three pads (``doc/method.rst``, "Case search"). The planted fault ``power_clamp_ground`` is stopped before any playback by the candidate writer, whose comparison of each written table with its fine sweep fails with "the written rows do not span the fine sweep".
     - The ``[[fault]]`` entry ``power_clamp_ground`` of ``signoff/sg13g2_io.toml``, whose build step ``make candidates`` must fail naming [POWER Clamp]. That is the writer check and not a correlation row. The plan's catch, ``tri30.corr_shoot_pct`` on the clamp case, is never reached by this fault, and no tri30 corner is delivered to carry such a row. ``tests/test_reference.py`` (the clamp deck holds out4 low and drives the far end). ``tests/test_correlation.py`` plays out4's candidate with its POWER_clamp table referenced to ground on the clamp case, past the writer's check, and the case fails by name (the solver finds no die voltage past the rail), so it counts in ``corr_failed_arcs`` rather than in the shoot or level figure.
   * - R5
     - A fixed fine-grid I-V sweep of the sky130 gpiov2 pad over the whole span costs more than the CI limit on its own.
     - blocks acceptance
     - A 100 mV grid, bisected down to 12.5 mV where the midpoint estimate passes a quarter of the tolerance that the table is reduced to, with at most 400 points a sweep and one ngspice process per state and pass. The earlier rule (1 % of the pad current's full scale) never split an interval. The IHP run costs are measured and recorded. gpio_fast and gpio_slow share one high-impedance sweep, TDR run and AC run per corner, after a recorded run at typ in which the two settings' high-impedance sweeps agreed to 4.1e-15 A. Analyses that share a netlist run in one ngspice process. The two settings share their driving sweeps too, the sweeps take ``gminfactor=1000`` and the V-t and TDR runs the settings of the transient settings study. The gpiov2 extraction took 303 core-minutes in the CI run of commit 16db9d0 and takes 43 at commit 34dfa49, within the budget of 60.
     - ``doc/method.rst``, "Run costs" (``make -j1 BUILD=build/cost ...`` and ``curvewatch.extract costs``) and "Fine-grid check" (``curvewatch.extract finegrid`` against a 12.5 mV sweep). ``tests/test_sweep.py`` (a split just past the tolerance and none just inside it, the worst midpoints run first at the point limit). ``tests/test_sky130_checks.py`` (the setting check just past and just inside its limit, in both orders). The gpiov2 costs and the CI time against the budget: ``doc/method.rst``, section "Costs" (43 core-minutes against 60, and CI in 26 minutes on two cores against 45, at commit 34dfa49).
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
     - Conditioning is checked on each corner's own reference at Vmeas, Vinh, Vinl, 20 % and 80 %. With the threshold held and the waveform offset by ±0.5 % of VDDIO, each crossing must move by less than half of its index's timing allowance. The case list is fixed in ``config/loads.toml``, and a break is a named failure of its arc, counted in ``corr_failed_arcs``. The case search moved out4's open line from 0.25 ns, where the crossing moved 198 ps against 60 ps at fast, to 0.15 ns. tri30 long_open at typ stays ill-conditioned (the 80 % crossing moves 59 ps against 35 ps) and fails its three rising arcs by name.
     - ``tests/test_indexes.py`` (the limit at 0.98 and 1.02 of itself at every threshold, the worse of the two offsets, every crossing of a pulse with the 2 ps floor, a crossing that vanishes under the offset). ``tests/test_correlate.py`` (a rule break counts as a failed arc). The development run of ``make ibis report`` at commit de7fa47 (tri30 long_open at typ in ``build/report/ihp-sg13g2/report.md``). Not covered: a watch test in which a refused arc is reported, because the watch is not built (``plan:watch:summary``).
   * - R13
     - Two corners of out16 built the slow-corner references side by side, and the lock on the input pad's candidate covered only its last write.
     - wrong result
     - The high-impedance sweep, TDR run and AC run that gpio_fast and gpio_slow share are built whole under one lock per corner, staging included, with a key of their inputs and atomic renames, and a setting refuses a missing or stale shared result by its file name. Settling is checked on each corner's own reference, so no bench reads another corner's folder. The input pad is built whole at each corner (staging, sweep, TDR, AC, model and candidate) by one ``python -m curvewatch.receiver`` step under ``build/ihp-sg13g2/in/CORNER.lock``, each file renamed into place, and ``candidate.key`` holds the key and the candidate's sha256. A driver's correlation takes the lock and refuses a missing or stale key, naming the file. ``make test`` and the build step of each planted fault make every candidate through ``candidates``, which does not merge, because a planted writer fault stops the merge.
     - ``tests/test_shared.py`` (two processes and two make runs side by side build once, a reader never sees a half-written file, a changed key rebuilds, a stale or missing result fails by name). ``tests/test_make.py`` (a gpiov2 bench builds only its own folder and its corner's shared folder). ``tests/test_correlation.py`` (the receiver build writes the candidate once under the reader's key, a changed header is refused as stale, a missing netlist is named, the key follows netlist, header and writer). ``tests/test_race.py`` (``make race``, from a clean tree: benches of tri30 and the input pad at typ and of out16 at typ and slow, and three ``tdr-cal`` starts, all side by side, with the input pad built once at each corner asked for, no folder of another corner made and no temporary file left).
   * - R14
     - A ``left_out:`` row is never judged again, so a stale row keeps a passing corner out of the kit file.
     - wrong result
     - The merge writes a trial file with every pad-corner, listed ones too, plays each column back on its corner's cases and judges it by the class bounds and the sign-off rows. It stops on an unlisted miss and on a listed pad-corner that now meets every bound, until the row is removed. It then writes the delivered file without the listed pad-corners, plays it back again and removes it on a miss.
     - ``tests/test_merge_trial.py`` (a stale row, an unlisted miss in the trial and one just past its row, a listed miss left out, a delivered file that misses and is removed, all with a stand-in for the playback that returns chosen figures). ``tests/test_ibis.py`` (a listed pad-corner that passes stops the merge). The development run of ``make ibis report`` at commit de7fa47, in which the trial file of all twelve IHP pad-corners was played back and every listed pad-corner still misses.
   * - R15
     - The fault "C_comp in fF written as pF" multiplies only the written C_comp. With the die played from the network alone, nothing the solver reads changes, so the fault passes. C_comp ordered by value also puts fast's C_comp in the min column beside slow's network, 7 % to 10 % apart on every IHP pad.
     - blocks acceptance
     - Built in part. The network is fitted to every pad-corner's AC admittance and carried in ``model.json``, and the solver, its switching coefficients and the twin take the direct part as C_comp less the branch capacitances and refuse a direct part that is not positive, so a wrong C_comp would reach the die. Not built: the kit file, its reader and the merge carry no network, because no form for it could be read in a copy of the IBIS specification (``doc/method.rst``, "Die capacitance network"). Every playback still plays C_comp alone, and the fault is caught on it as before. No row of ``signoff/pending`` can carry the rest, because the locked list holds none.
     - ``tests/test_network.py`` (the direct part is C_comp less the branches, and a C_comp below the branches is refused; the solver against the closed-form two-pole response, with each element doubled and the branch on the wrong node failing; coefficients recovered through the network). The sign-off fault entry ``ccomp_pf`` on the written C_comp. The merge test of each column carrying its own corner's network with its C_comp in both orders is not written, because no column carries a network.
   * - R16
     - CI's sky130 sample builds typ only, while ``signoff/pending`` lists gpiov2 pad-corners at fast. The merge's trial of every listed pad-corner cannot run and no kit file is written, so the column rules, the corner order and the stale-row check go unrun in CI with nothing said.
     - wrong result
     - The sample is one make variable, ``SAMPLE``, defined in ``config/kits.toml`` (``ci``: sky130 at typ, both settings), which ``make ibis`` and every bench command pass alike, and a bench outside it stops with the pad, corner and sample named. Under the sample the merge takes exactly the sampled pad-corners, writes a trial file of them with the typ model in every column through the kit writer and its checks, judges them and their listed rows (a stale row still stops it), prints every listed row of an unsampled pad-corner as not judged, outside the sample, and writes no sky130 kit file (an older one is removed). ``make test`` runs the sample and ``signoff/sky130_gpiov2_ci.toml``. Only ``make release-check`` writes and judges the sky130 kit file, and the README says so.
     - ``tests/test_sample.py`` (the sample reaches every bench and the merge, a bench outside it and an unknown sample fail by name, the CI and the whole configuration hold the same benches and rows of our own, a listed fast-corner row is not judged in sample mode and no kit file is written, the same row is judged in a whole run, a sampled listed row that passes is stale). ``tests/test_make.py`` (``make test`` runs the sample and the IHP kit whole, ``make release-check`` both whole configurations). ``make release-check`` on a clean clone of commit 34dfa49 wrote and judged the sky130 kit file at every corner, and the two-core CI run of the same commit judged the sample (``doc/method.rst``, "Costs").
   * - R17
     - The CI sum does not close: IHP 17.3 core-minutes, the gpiov2 typ shared folder 11.1, gpio_fast 18.4, gpio_slow 22.1 and eight typ references about 26.8, about 96 core-minutes in all.
     - blocks acceptance
     - The two settings share their driving sweeps as well as the high-impedance folder, at every corner where ``make setting-check`` finds gpio_slow's driving states within the reduction tolerance of gpio_fast's. The sky130 sweeps take ``gminfactor=1000``, and every V-t, TDR and reference run takes its step, trtol and reltol from the transient settings study. CI's figure is a sum of measured costs per item in ``doc/method.rst``, section "Costs". CI's sample of gpiov2 correlation cases is listed under ``[correlation.sample.ci]`` in ``config/loads.toml`` (short_c and term of gpio_fast, short_c of gpio_slow, at typ), chosen by the reference costs in ``doc/method.rst``, section "Reference runs of the gpiov2 pads".
     - ``tests/test_shared_drive.py`` (a setting reads the shared driving sweeps and runs none, a setting off its ``shared_drive`` corners sweeps its own, a missing or stale result fails by name, the setting check holds every state just inside and just past the tolerance). The setting check at every corner and the CI run on two cores, both in ``doc/method.rst``. That run took 26 minutes on two cores against the 45 of the budget.
   * - R18
     - Split into make jobs under one corner lock, the shared folder's sweep, TDR and AC run one after another, and a setting waits about 17 minutes at fast for all of them before its first pass, so the 20-minute chain cannot hold.
     - moderate
     - Each shared result (high-impedance sweep, driving sweeps, TDR, AC) is a make job of its own, with its own key, which leaves out the other results' decks, and its own lock. The folder's lock is held shared while a job builds from the staged inputs and alone only to stage other inputs. A setting's I-V step waits for the sweeps alone, and its model step for the TDR and AC runs.
     - ``tests/test_shared.py`` (one setting's sweep is built while the shared TDR job of its corner still holds its lock in another process; each deck moves the keys of its own results alone; a second bench's netlist is not staged under a running build). ``tests/test_make.py`` (each shared result is a rule of its own, and a setting's sweep and model steps depend on the results they read). ``make race`` (benches side by side in a clean tree).
   * - R19
     - Column make-up alone moves figures by 5 % to 10 % from candidate to trial, so a column that passes the trial narrowly can miss in the delivered file once its neighbour is NA, and no pending list lets the merge finish.
     - blocks acceptance
     - A listed pad-corner that passes the trial is written into a delivered file without its row and played there, and it is stale only when it passes there too. Where its pad would not be delivered even without the row, the trial decides.
     - ``tests/test_na_columns.py`` (slow passes the trial and misses once fast is NA, and the merge finishes with slow listed; slow passes in the file without its row too, and the merge stops on the stale row). ``tests/test_merge_trial.py`` (a listed pad-corner that passes the trial and the file without its row is stale).
   * - R20
     - On every IHP pad fast has the least C_comp and slow the most. With max NA, C_comp by value over all corners ships the left-out value in min, and NA in C_comp is refused by the reader.
     - blocks acceptance
     - C_comp stays a number, ordered by value over the delivered corners only, and a left-out corner's value is never written. Only an Input model can take an NA column today (section "IBIS files", "NA columns" of ``doc/method.rst``).
     - ``tests/test_na_columns.py`` (one column NA, the other two in both orders, and the left-out value nowhere in the file's text).
   * - R21
     - Readers take an NA column as typ, so a fast-corner board run gets typ drive unannounced, playback of an NA column fails the merge, and an rx_pad receiver with an NA column falls back silently to another model.
     - wrong result
     - Playback judges only delivered columns, [Notes] names each NA column with its corner and row, and every rx_pad playback takes the receiver pad's candidate at that corner and names it in the played column's line and record.
     - ``tests/test_na_columns.py`` (an NA max column read back empty, refused by the playback reader, named in [Notes] and in the merge's last line, and left out of the delivered playback). ``tests/test_correlation.py`` (a kit file that holds the input pad's own model still plays the candidate at the same corner, and names it).
   * - R22
     - The pin states move into a new job module. The Makefile's code lists and the shared folder's key name their modules one by one, so a change there rebuilds nothing and the shared results keep a current key.
     - wrong result
     - The job module ``curvewatch/job.py`` holds the job and its deck states, and the reference runs import it in place of the extraction. Every code list of the Makefile and both shared keys hold every module that their step imports.
     - ``tests/test_imports.py`` (every list against the imports of its step, no backward import and no circle, and a copy of the package with one added backward import is found to hold a circle). ``tests/test_shared.py`` (a changed pin level in the job module moves the shared key). ``tests/test_make.py`` (every sweep's make rule depends on the job module).
   * - R23
     - Alignment at Vt = Vmeas puts the curves on top of each other exactly at the marked arcs, and aligning each column hides the fast-to-slow spread.
     - moderate
     - The reference is shifted once onto the typ column's playback at Vt, the min and max columns stay on the stimulus time axis, and Vmeas delays are marked on the unaligned reference, which is drawn dashed beside the aligned one.
     - ``tests/test_report.py`` (a playback 100 ps behind its reference: every edge agrees once aligned and every Vmeas delay misses, marked at the unaligned reference's crossing; the worst of two arcs picked in both orders and marked at its time; a missing column or typ playback stops the page by name).
   * - R24
     - The assumed Vinl (0.8 V) of ``in`` lies above the pad's switching point.
     - minor
     - The README and ``doc/method.rst`` say so beside the assumed levels.
     - No bench compares Vinl with the pad, because thresholds are not extracted yet (``plan:next:receiver_thresholds``).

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
     - fixed
     - The merge reads its written file back and checks, column by column, that every waveform ends where the tables of that column put it on its fixture, within the end-point bound of the specification (1 % of VDDIO), and ``tests/test_ibis.py`` swaps the slow and fast waveforms to show that the merge stops. Each column of the written file, with its written C_comp, is also played back on every case of its corner and judged by the class bounds, first in the trial file with every pad-corner and then in the delivered file (``doc/method.rst``, "Playback of the kit file"). ``tests/test_merge_trial.py`` covers the order of the two playbacks and their stops. In the development run of ``make ibis report`` at commit de7fa47 every IHP pad-corner is listed, so the trial file was played and no delivered file was written to play.
   * - 2
     - The locked limits hold no correlation, replay, twin or watch rows, and no rows for out16.
     - partly fixed
     - The specification took over the replay and twin rows of out4 and tri30. The drive, end-point, replay and twin rows of out16, the twin rows of the input pad and the AC rows of every pad are the project's own, in ``signoff/sg13g2_io.toml``, with the bounds of the design. Every IHP bench prints the five correlation figures, and the merge judges every pad-corner by the class bounds. No correlation row stands in ``signoff/sg13g2_io.toml``, because every IHP pad-corner is left out and no column is delivered (``doc/method.rst``, "Correlation"). The watch rows come with the watch (``plan:watch:summary``).
   * - 3
     - The merge left a pad-corner out only when it stood in the pending list, whatever its figures.
     - fixed
     - The merge checks the figures of each pad-corner against every row of the specification and of ``signoff/sg13g2_io.toml`` that applies to it. A miss stops the merge unless it stands in ``signoff/pending`` as ``left_out:sg13g2_io:PAD/CORNER`` with its measured error, in which case the pad-corner is left out with a note. The locked list now holds ``left_out:*``, so such rows may be listed (``tests/test_ibis.py``).
   * - 4
     - Results that two pads share have no owner. These are the input-pad candidate for the rx_pad case, and the gpiov2 high-impedance sweep and TDR run that gpio_fast and gpio_slow would share.
     - fixed
     - Each is built once per corner under a lock, with atomic renames, in one folder that benches may read. The input pad's whole build is the ``python -m curvewatch.receiver`` step in ``build/ihp-sg13g2/in/CORNER/`` (R13 above), and the gpiov2 results are in ``build/sky130/gpiov2_common/CORNER/``. A reader refuses a missing or stale result by its file name. ``tests/test_correlation.py``, ``tests/test_shared.py`` and ``tests/test_race.py`` cover them.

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
   * - the high-impedance and driving sweeps that gpio_fast and gpio_slow share
     - ``make setting-check`` sweeps gpio_slow in all three states on the shared grids at every corner and holds it to the shared sweeps within the reduction tolerance (``doc/method.rst``, "Shared folder"), within 2.5e-6 of the tolerance at commit 1fd6ba5. ``tests/test_sky130_checks.py`` (differences just past and just inside the limit at three kinds of point, in both orders).
   * - ``network_order``, ``network_fit_pct``, ``network_total_error_pct`` and the network in ``model.json``
     - The calibration bench fits a known network (10 fF direct, 1 kΩ in series with 100 fF) from its ngspice AC run, and every element must come back within 2 % (``tdr_cal.network_error_pct``, a row of our own in both kits' configurations). ``tests/test_network.py`` (synthetic admittances of one and of two branches, every element within 0.1 %; a fit error just inside and just past 3 % and a total just inside and just past 2 % of the TDR value; the order picked from unequal fit errors in both orders).
   * - the solver's die network
     - ``tests/test_network.py`` (a step through 50 Ω into a direct capacitance and one branch against the closed-form two-pole response, tight enough to fail with either element doubled or the branch on another node). ``tests/test_twin.py`` (the twin against the solver with networks at the driver and at an Input-model receiver, and a twin with lossless capacitors of the same totals, which must fail).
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
   * - ``corr_timing_ratio``, ``corr_level_pct``, ``corr_shoot_pct``, ``corr_shape_mismatch``, ``corr_failed_arcs``
     - ``tests/test_indexes.py`` (RC edges give RC·ln 4 within 0.5 %, a damped ring gives its closed-form peak, trapezoids give their pulse widths at Vinh and Vinl). ``tests/test_correlate.py`` (each class bound just inside and just past). ``tests/test_correlation.py`` (a candidate's playback used as its own reference gives every figure 0, and the same reference delayed by 100 ps misses on the Vmeas delay alone, by 100 ps over its allowance).
   * - the transient settings study (worst waveform difference in % of VDDIO, figure moves over their bounds), no row
     - ``tests/test_study.py`` (a delayed RC step, worst off by VDDIO·(1 - exp(-delay/tau)) at the delay, and a delayed ramp into 50 Ω, off by half the swing times delay over rise time, both just inside and just past the limit; an RC step run in ngspice, whose quarter-step run stands within the limit of the exact ramp response and whose coarse run does not).
   * - the DC option study (share of a thousandth of the reduction tolerance), no row
     - ``tests/test_study.py`` (a current moved by 0.999 and 1.001 of a thousandth of the tolerance beyond the rails, in both orders, and the larger of two moved currents taken in either order).
   * - high-impedance current at VDDIO/2 as written
     - ``tests/test_ibis.py`` (a written column 1.05 times the rail limit off at 1 V fails, 0.95 times passes, and the interpolated current is read back).
