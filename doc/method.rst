=================
Extraction method
=================

curvewatch builds IBIS models of I/O pads from our own ngspice runs of the transistor-level netlists in the PDK. The unit of work is one pad at one corner. Each such job runs in its own folder, ``build/KIT/PAD/CORNER/``, and leaves there a ``model.json`` with the tables, waveforms, C_comp and figures of that pad and corner, and a candidate IBIS file that holds that corner alone. Make then merges the ``model.json`` files of every pad and corner of a kit into its delivered kit file, ``build/ibis/sg13g2_io.ibs`` for IHP SG13G2 and ``build/ibis/sky130_gpiov2.ibs`` for sky130. The second kit's cell, its traps and its costs are described in section "The sky130 gpiov2 cell". The rest of this document describes the method on the IHP pads, and the gpiov2 pads follow it except where that section says otherwise.

The models are meant to be checked the way a board team checks a vendor model, by playing them back on loads that no extraction deck uses and comparing them with the transistor-level pad ("IBIS Correlation Method Based on Product Board Measurement", sections "Curve comparison" and "Index comparison"). The playback solver and its ngspice twin are described in section "Playback", and the correlation on the load cases in section "Correlation", whose cases for the gpiov2 pads are in section "Cases of the gpiov2 pads".

The pads of the first kit, IHP SG13G2, are listed below.

=====  ======================  ==========  =====================
Model  Cell                    Model_type  High impedance by
=====  ======================  ==========  =====================
out4   sg13g2_IOPadOut4mA      Output      gate-off fixture
out16  sg13g2_IOPadOut16mA     Output      gate-off fixture
tri30  sg13g2_IOPadTriOut30mA  3-state     c2p_en low
in     sg13g2_IOPadIn          Input       always, no driver
=====  ======================  ==========  =====================

The input pad has no driver, so its job runs the high-impedance I-V sweep, the TDR run and the AC check only, and its model carries C_comp, [GND Clamp] and [POWER Clamp]. Its core output ``p2c`` drives a 10 fF load in every deck, because a node with a single connection sends ngspice into long gmin stepping. Its thresholds are the LVTTL levels Vinl = 0.8 V and Vinh = 2.0 V, assumed and not extracted, and every file that holds it says so in its [Notes]. They are not the pad's levels. Its input stage runs from the core supply and switches below 0.8 V, so a low between its switching point and Vinl is read as high. Thresholds from the unity-gain points of the input stage are planned (``plan:next:receiver_thresholds``).

The corners are set in the locked limits file, ``signoff/sg13g2_io.limits.toml``. ``config/kits.toml`` repeats them for standalone runs, and ``tests/test_config.py`` fails when the two differ.

======  ===========  =======  =======  =========  =======  ===========
Corner  IBIS column  MOS/DIO  VDD (V)  VDDIO (V)  T (°C)   RES/CAP/HBT
======  ===========  =======  =======  =========  =======  ===========
typ     typ          tt       1.20     3.3        25       typ
slow    min          ss       1.08     3.0        125      wcs
fast    max          ff       1.32     3.6        -40      bcs
======  ===========  =======  =======  =========  =======  ===========

The steps of one job and of the merge are listed below, where ``extract`` stands for ``python -m curvewatch.extract``, and ``ibis``, ``receiver``, ``reference``, ``correlation``, ``merge`` and ``correlate`` for ``python -m`` of the modules of the same names.

============  =====================  ==============================================
Step          Command                Output
============  =====================  ==============================================
Netlists      ``make netlists``      ``build/netlists/CELL.spice``
Staging       ``extract stage``      ``netlist.spice`` and ``header.spice``
I-V sweeps    ``extract iv``         ``iv.json`` and the run folder ``iv/``
V-t fixtures  ``extract vt``         ``vt.json`` and the run folder ``vt/`` (drivers only)
TDR           ``extract tdr``        ``tdr.json`` and the run folder ``tdr/``
AC check      ``extract ac``         ``ac.json`` and the run folder ``ac/``
Model         ``extract model``      ``model.json``
Candidate     ``ibis``               ``candidate.ibs``
Receiver pad  ``receiver``           staging to candidate of the input pad, under one lock
References    ``reference``          ``ref_CASE.json`` and the run folder ``reference/CASE/`` of each case, ``reference.json``
Correlation   ``correlation``        ``correlation.json``
Kit file      ``merge``              ``build/ibis/sg13g2_io.ibs``, ``build/ibis/sky130_gpiov2.ibs`` and their merge records
Report        ``report``             ``build/report/KIT/``
============  =====================  ==============================================

``make`` runs these steps side by side, one job per core, unless its command line gives a ``-j`` of its own. The sign-off benches run with ``-j1``, because the sign-off command already runs one bench per core. The model step prints one line per pad-corner with its headline figures, and the merge ends with a line that names, per pad, what the kit file holds: every column, the NA columns with their rows, or the reason the pad is left out.

Each module is one step of this flow and imports only modules of earlier steps and the helpers (``shared``, ``config``, ``tables``, ``spice``, ``pending``). The pad-corner job and its deck states (supplies, pin levels, ports) sit in ``curvewatch.job``, below both the extraction and the reference runs, so a reference run never passes through the extraction code. ``tests/test_imports.py`` reads every module's imports, at any depth of its text, and fails on a module that imports a later step, on an import circle, and on a make code list (``RUN_CODE``, ``REFERENCE_CODE`` and the others) or a shared key (``shared.CODE``, ``shared.RECEIVER_CODE``) that misses a module its step imports.


Netlist preparation
===================

``curvewatch.netlist`` copies the pad cell and every subcircuit it instantiates out of the kit netlist (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi``) and applies two kit fixes. The header of each prepared netlist names the fixes and counts the kit lines they change.

Antenna diodes
   The kit's ``dantenna`` diode models (``darea`` and ``dperim`` in ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib``) carry a transit time of tt = 701 ns and are built for reverse bias. When one of them goes slightly forward in a transient, ngspice stops with "Timestep too small" (design review R1). The prepared netlist therefore instantiates renamed copies, ``dantenna_tt0`` and ``dpantenna_tt0``, appended at its end, whose diode models equal those of the kit except for tt = 0. The ``dpantenna`` models carry tt = 1 ps in the kit and are copied the same way, so both cells are treated alike.

Substrate net
   ``sg13g2_SecondaryProtection`` contains ``rppd`` resistors whose bulk is the net ``sub!``, which ngspice treats as local to each subcircuit. Left alone it floats and the operating point is singular, so every ``sub!`` is replaced by node 0.

Every pad deck also sets ``.option gmin=1e-8``. ``tests/test_netlist.py`` checks that each prepared cell differs from the kit's only in the listed lines, and that the copied diode models differ from those of the kit only in tt.

out4 and out16 have no enable, so their high-impedance state comes from a gate-off fixture. The fixture is the prepared pad cell with the gate-drive instance ``Xgatelu`` (``sg13g2_GateLevelUpInv``) removed and the final-stage gate nets tied to their off rails through 0 V sources, ``ngate`` to ``iovss`` and ``pgate`` to ``iovdd``. Both cells drive their final stage through the same instance and nets, and these are named in ``config/pads.toml``. The extraction writes the fixture at run time from the staged netlist, as ``gateoff.spice`` in the run folder, so a bench that is handed another netlist gets a fixture of that netlist. Each fixture is compared with its cell as it is written, and it must differ in exactly the removed instance and the two ties, inside the pad cell, or the job stops (``netlist.check_gate_off``). ``make netlists`` writes the same fixtures to ``build/netlists/CELL_gateoff.spice`` for reading. A fixture is used for the high-impedance I-V sweep, the TDR run and the AC check only. The driving sweeps and the V-t runs use the unmodified pad. The input pad is simulated as it is.


Corner headers and run folders
==============================

The staging step copies the netlist and the corner header into the job folder and rewrites them only when their text changes, so make reruns only what a real change touches. A netlist handed over as a wrapper of comments and ``.include`` lines, as the sign-off command does, is reduced to the included text first. The header comes from the sign-off command (``HEADER=``) or is written by ``curvewatch.spice`` in the same form. At typ it reads as follows, with ``MODELS`` standing for ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``::

   * typ
   .lib MODELS/cornerMOSlv.lib mos_tt
   .lib MODELS/cornerMOShv.lib mos_tt
   .lib MODELS/cornerRES.lib res_typ
   .lib MODELS/cornerCAP.lib cap_typ
   .lib MODELS/cornerHBT.lib hbt_typ
   .lib MODELS/cornerDIO.lib dio_tt
   .include MODELS/sg13g2_bondpad.lib
   .option seed=1
   .temp 25
   .param vdd=1.2
   .param vddio=3.3

Every ngspice run goes through ``curvewatch.spice.run``, which handles it as follows.

- The deck is rendered from a template in ``curvewatch/decks/``. A template field without a value, or a value without a field, is an error.
- A top-level node with one connection is refused before ngspice starts, because it sends ngspice into minutes of gmin stepping.
- The run folder gets the kit's start-up file (IHP's ``.spiceinit``, sky130's ``combined/spinit``) with ``set num_threads=1`` appended, and ngspice runs with ``OMP_NUM_THREADS=1`` and ``PDK`` set to the kit (``ihp-sg13g2`` or ``sky130A``). One thread per run lets make run jobs side by side, one per core.
- Raw files left from an earlier run are deleted, and ngspice runs as ``ngspice -b -o NAME.log NAME.sp``. Its wall time is appended to ``runtime.tsv`` in the run folder.
- The run fails when ngspice exits with a non-zero code, when any line of the log or of the output contains one of the failure phrases in ``spice.FAILURE_PATTERNS`` (among them "timestep too small", "singular matrix", "no convergence", "error:", "could not find", "not a valid" and "ignored", warnings included, less the messages that a kit accepts by their whole text in ``config/kits.toml``), when the raw file is missing, or when a vector is missing or holds a value that is not finite. A failed run raises an error with the folder and the log's last lines and gives no value.


Decks
=====

I-V sweep (``iv.sp``)
   The pad is driven by a behavioural source ``Bpad = pwl(v(index), 0, V0, 1, V1, ...)`` through a 0 V source ``Vpad`` that measures the pad current. A ``dc`` sweep of ``Vindex`` over 0, 1, ..., N-1 then steps the pad through any list of voltages, uneven ones included, in one ngspice process. The deck writes ``v(pad)``, ``i(Vpad)`` and the current of every rail source, and the swept pad voltages must equal the list within 1 µV. The sweep runs in three states. Driving low and driving high set ``c2p`` to 0 V or VDD with the enable high. The high-impedance state sets ``c2p`` low with ``c2p_en`` low (tri30) or uses the gate-off fixture (out4, out16). The input pad has the high-impedance state alone. The states that share a netlist run in one ngspice process, one ``dc`` sweep each with ``alter`` commands on the data and enable sources between them (section "Runs in one process"). The deck sets ``reltol=1e-6``. With the default of 1e-3, two sweeps of tri30 at typ gave pad currents 73 µA apart at the same voltage (0.07 % of 98 mA at 5.75 V), which is more than the 0.05 % of full scale that the tables are reduced to.

V-t fixture (``vt.sp``)
   The data input ``c2p`` ramps between the core rails in 100 ps, and the pad drives 50 Ω to a fixture voltage of 0 V or VDDIO, with no fixture capacitance and no package. The enable of tri30 is held high. Each pad and corner has four runs, rising and falling into each fixture, in one ngspice process with the data ramp and the fixture voltage altered between them.

TDR (``tdr.sp``)
   A 50 Ω source drives a lossless 50 Ω line of 2 ns to the pad, and a second 2 ns line continues to a 50 Ω termination. Both lines are biased at VDDIO/2. The source steps 0.2 V open-circuit, so the incident step is 0.1 V and no clamp turns on. The pad is in its high-impedance state, and ``v(near)`` at the source end of the first line is recorded.

TDR calibration (``tdr_cal.sp``)
   The same source, lines and termination with a known capacitor in place of the pad, for 0.1 pF, 1 pF and 10 pF in one deck. It is biased at the typ VDDIO/2 and uses no kit model.

AC check (``ac.sp``)
   The pad in the same high-impedance state as for the TDR run, held at DC VDDIO/2 by a source with an AC magnitude of 1 V, from 10 MHz to 10 GHz at 10 points per decade. The deck writes ``v(pad)`` and ``i(Vpad)`` as complex vectors.

The key values are listed below. They live in ``config/loads.toml`` and ``curvewatch/extract.py``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Deck
     - Setting
     - Value
   * - I-V
     - table span, both axes
     - -3.6 V to 7.2 V at every corner
   * - I-V
     - pad sweep
     - typ -3.9 V to 7.2 V, slow -4.2 V to 7.2 V, fast -3.6 V to 7.2 V
   * - I-V
     - start grid
     - 100 mV, plus the span ends on both axes, 0 V, VDDIO/2 and VDDIO
   * - I-V
     - refinement
     - bisection down to 12.5 mV where the midpoint estimate passes a quarter of the table's tolerance, at most 8 passes and 400 points
   * - I-V
     - convergence
     - ``reltol=1e-6``
   * - V-t
     - fixture
     - 50 Ω to 0 V and to VDDIO, no capacitance
   * - V-t
     - input edge
     - 100 ps ramp between 0 V and VDD, 50 % point at 1 ns
   * - V-t
     - maximum step, trtol, reltol
     - the kit's, section "Transient settings"
   * - V-t
     - stop time
     - 10 ns after time zero (sky130 80 ns), doubled up to three times until settled
   * - TDR
     - lines and source
     - Z0 = 50 Ω, two lines of td = 2 ns, matched source and termination
   * - TDR
     - bias and step
     - VDDIO/2, 0.2 V open-circuit (0.1 V incident) at 0.2 ns
   * - TDR
     - edge
     - 10 ps
   * - TDR
     - maximum step, trtol, reltol
     - the kit's, section "Transient settings"
   * - TDR
     - T lines
     - breakpoints only at ten times ngspice's default slope change (``rel=10 abs=10``)
   * - TDR
     - lines and integration
     - T lines and the trapezoidal rule; sky130 lossless LTRA lines and Gear, for the calibration too
   * - TDR
     - stop time
     - 8.4 ns, which is the step time, two round trips and a 0.2 ns tail
   * - TDR calibration
     - capacitors and limit
     - 0.1 pF, 1 pF and 10 pF, each within 2 %

Every stop time is placed a quarter of a step past the nominal value (8.40025 ns for the TDR deck at 1 ps), which avoids the abort described under "Step halving". The ``STEP_SCALE`` variable of the Makefile scales the V-t and TDR maximum steps together, for example ``STEP_SCALE=0.5`` for the half-step run.


Transient settings
==================

Every V-t, TDR and reference run takes its maximum step, trtol and reltol from its kit's table in ``config/kits.toml`` (``[KIT.transient]``), one set for each kind of run, and the reference runs take a finer step of their own for the cases driven from a source. The TDR calibration takes its kit's TDR settings. ngspice's truncation-error control, more than the maximum step, sets the accuracy of these runs, so the three were chosen together by a study.

``make transient-study`` runs a list of candidate settings for each kit and kind of run (``CANDIDATES`` in ``curvewatch/study.py``) on every pad-corner the kind applies to, and on the kit's calibration for the TDR runs. Each candidate is run again at a quarter of its steps with trtol = 1 and reltol no looser than 1e-4, and it is judged against that run. It passes at a pad-corner when every waveform stays within 0.1 % of VDDIO of the quarter-step run and every figure derived from the waveforms moves by less than a fifth of its bound. The waveforms are compared at the time points of both runs, each taken as straight between its own points, as every consumer of a waveform reads it.

===============  =====================================  ============================================================
Kind of run      Waveforms                              Figures and their bounds
===============  =====================================  ============================================================
V-t              the four fixtures                      [Ramp] dt_r and dt_f (5 % or 2 ps, the larger), dv_r and
                                                        dv_f (2 % of VDDIO), each waveform's final value (1 % of
                                                        VDDIO, the end-point bound)
TDR              ``v(near)``                            C_comp (2 %, the bound of the calibration and of the AC check)
TDR calibration  ``v(near)`` of each known capacitor    each measured capacitance (2 %)
reference        the probe of every case                every correlation index (its class bound), as in the step
                                                        study
===============  =====================================  ============================================================

A kind of run keeps the candidate that passes at every pad-corner (and, for TDR, in the calibration) at the least CPU time in all. ``python -m curvewatch.study summary`` prints every candidate's figures and the choice. The old setting of sky130 was run at typ alone, because its quarter-step runs take hours, so it cannot be chosen. ``tests/test_study.py`` checks the comparison on an RC step and on a driver into 50 Ω, whose answers are known, with the decision turning between 0.999 and 1.001 times the limit, and runs an RC step in ngspice whose quarter-step run stands within the limit of the exact response while a coarse run does not.

The study was run on the development tree between commits 989fc7e and 1fd6ba5, whose deck and run code it used unchanged, with up to twelve runs side by side on the 8 cores, so its CPU times are somewhat high. The V-t and TDR studies ran the candidates of ``curvewatch/study.py`` at 989fc7e. The reference candidates were run in three rounds as the results came in: 23 ps, 11.5 ps with 2.35 ps and 11.5 ps with 1.175 ps first, then 7.7 ps and 5.75 ps with 1.175 ps on out4 at fast, where 11.5 ps missed, then 7.7 ps with 1.175 ps on every pad-corner. A first run of the sky130 studies was stopped part way, and the V-t candidates were run again without the old setting, so the old sky130 settings stand in the table by the calibration alone. The table gives, for each candidate, at how many items it passed, its worst waveform and its worst figure with where each was, and its CPU time in all.

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 8 20 20 6 6

   * - Kit
     - Run
     - Candidate: step (source step), trtol, reltol
     - Passes
     - Worst waveform, % of VDDIO
     - Worst figure, share of its bound
     - CPU (s)
     - Kept
   * - IHP
     - V-t
     - 5 ps, 7, 1e-3 (old)
     - 9 of 9
     - 0.013 (tri30/fast, rising into VDDIO)
     - 0.010 (out4/typ, [Ramp] dt_r)
     - 43
     - yes
   * - IHP
     - V-t
     - 5 ps, 1, 1e-4
     - 9 of 9
     - 0.014 (out16/fast, rising into VDDIO)
     - 0.009 (out4/typ, [Ramp] dt_r)
     - 44
     -
   * - IHP
     - V-t
     - 20 ps, 1, 1e-4
     - 8 of 9
     - 0.105 (out16/fast, rising into VDDIO)
     - 0.082 (out4/typ, [Ramp] dt_r)
     - 15
     -
   * - IHP
     - V-t
     - 50 ps, 1, 1e-4
     - 6 of 9
     - 0.164 (tri30/typ, rising into VDDIO)
     - 0.133 (out4/typ, [Ramp] dt_r)
     - 9
     -
   * - IHP
     - TDR
     - 1 ps, 7, 1e-3 (old)
     - 13 of 13
     - 0.057 (calibration, 1 pF)
     - 0.097 (calibration, 0.1 pF)
     - 37
     - yes
   * - IHP
     - TDR
     - 1 ps, 1, 1e-4
     - 13 of 13
     - 0.057 (calibration, 1 pF)
     - 0.097 (calibration, 0.1 pF)
     - 39
     -
   * - IHP
     - TDR
     - 4 ps, 1, 1e-4
     - 8 of 13
     - 0.179 (calibration, 10 pF)
     - 0.145 (out4/slow, C_comp)
     - 11
     -
   * - IHP
     - TDR
     - 10 ps, 1, 1e-4
     - 0 of 13
     - 0.588 (calibration, 10 pF)
     - 9.877 (out4/fast, C_comp)
     - 6
     -
   * - IHP
     - reference
     - 23 ps (4.7 ps), 1, 1e-3 (old)
     - 0 of 12
     - 0.664 (out4/fast, clamp)
     - 0.085 (out4/fast, short_c rise time, bit 5)
     - 367
     -
   * - IHP
     - reference
     - 11.5 ps (2.35 ps), 1, 1e-4
     - 5 of 12
     - 0.186 (out4/typ, clamp)
     - 0.023 (out4/fast, short_c rise time, bit 1)
     - 770
     -
   * - IHP
     - reference
     - 11.5 ps (1.175 ps), 1, 1e-4
     - 11 of 12
     - 0.112 (out4/fast, term)
     - 0.023 (out4/fast, short_c rise time, bit 1)
     - 1167
     -
   * - IHP
     - reference
     - 7.7 ps (1.175 ps), 1, 1e-4
     - 12 of 12
     - 0.085 (out4/slow, clamp)
     - 0.008 (out4/typ, long_open rise time, bit 5)
     - 1109
     - yes
   * - IHP
     - reference
     - 5.75 ps (1.175 ps), 1, 1e-4
     - 1 of 1 (out4/fast)
     - 0.071 (out4/fast, clamp)
     - 0.006 (out4/fast, short_c fall time, bit 8)
     - 83
     -
   * - sky130
     - V-t
     - 200 ps, 1, 1e-4
     - 6 of 6
     - 0.056 (gpio_fast/typ, falling into VDDIO)
     - 0.042 (gpio_fast/slow, [Ramp] dt_r)
     - 948
     -
   * - sky130
     - V-t
     - 500 ps, 1, 1e-4
     - 6 of 6
     - 0.093 (gpio_slow/typ, rising into VDDIO)
     - 0.022 (gpio_fast/slow, [Ramp] dt_f)
     - 513
     -
   * - sky130
     - V-t
     - 1000 ps, 1, 1e-4
     - 6 of 6
     - 0.053 (gpio_fast/fast, rising into VDDIO)
     - 0.014 (gpio_fast/fast, [Ramp] dt_r)
     - 472
     - yes
   * - sky130
     - TDR
     - 1 ps, 7, 1e-3 (old)
     - 1 of 1 (calibration)
     - 0.058 (calibration, 1 pF)
     - 0.091 (calibration, 0.1 pF)
     - 0
     -
   * - sky130
     - TDR
     - 1 ps, 1, 1e-4
     - 4 of 4
     - 0.058 (calibration, 1 pF)
     - 0.047 (calibration, 0.1 pF)
     - 619
     -
   * - sky130
     - TDR
     - 1.5 ps, 1, 1e-4
     - 4 of 4
     - 0.079 (calibration, 10 pF)
     - 0.018 (calibration, 0.1 pF)
     - 355
     - yes
   * - sky130
     - TDR
     - 2 ps, 1, 1e-4
     - 1 of 2 (gpio_fast/slow and calibration)
     - 0.113 (calibration, 10 pF)
     - 0.021 (calibration, 1 pF)
     - 79
     -
   * - sky130
     - TDR
     - 4 ps, 1, 1e-4
     - 0 of 2
     - 0.222 (calibration, 10 pF)
     - 0.298 (calibration, 0.1 pF)
     - 41
     -
   * - sky130
     - TDR
     - 10 ps, 1, 1e-4
     - 0 of 2
     - 0.323 (gpio_fast/slow)
     - 8.428 (calibration, 0.1 pF)
     - 15
     -

Three more candidates were run on the sky130 calibration alone and missed there (2 ps with trtol 7 and reltol 1e-3, 2 ps with trtol 1 and reltol 1e-5, and 4 ps above), which ruled 2 ps out for the pads.

The kept settings, in ``config/kits.toml``:

======  ======  ===================================  =====  ======
Kit     Run     Maximum step                         trtol  reltol
======  ======  ===================================  =====  ======
IHP     V-t     5 ps                                 7      1e-3
IHP     TDR     1 ps                                 7      1e-3
IHP     ref.    7.7 ps, 1.175 ps from a source       1      1e-4
sky130  V-t     1000 ps                              1      1e-4
sky130  TDR     1.5 ps                               1      1e-4
======  ======  ===================================  =====  ======

Three things came out of the study. The IHP V-t and TDR runs were converged at their old settings, and no cheaper candidate passed everywhere. The sky130 V-t runs were not, and at trtol 1 and reltol 1e-4 a 1 ns maximum step is both converged and about a fifth of the old cost, because the steps on the edges are set by the truncation-error control and the long creep is strided. The IHP reference waveforms needed far finer steps than their indexes did. At the old 23 ps and 4.7 ps no pad-corner passed, with the die edges of the source-driven cases up to 0.66 % of VDDIO off, while the indexes moved by less than a tenth of their bounds. At 11.5 ps the sampling missed the 0.2 ns ringing of out4's short lines at fast (0.11 % of VDDIO on the term case), and 7.7 ps passed everywhere. The TDR T lines on IHP now carry ``rel=10 abs=10``, because the quarter-step run at 0.25 ps with trtol 1 stopped with "Timestep too small" where the reflection came back to the near end.


Definitions
===========

I-V tables
----------

Currents follow the IBIS sign and are positive into the pad.

Clamps
   GND_clamp and POWER_clamp come from the high-impedance sweep. GND_clamp is the current that leaves through the ground rail (``iovss``) and POWER_clamp the current that leaves through the I/O power rail (``iovdd``), each less its own value with the pad at VDDIO/2. The subtraction removes the rail-to-rail leakage, which flows through both rails and never passes the pad. The two must add up to the pad current within 1 % or 1 µA at every point, or the extraction stops and names the worst point. The core rails ``vdd`` and ``vss`` are in neither sum, so pad current that leaves through a core rail also fails this check.

Pulldown and pullup
   Pulldown is the driving-low pad current less the high-impedance pad current at the same voltage, and pullup is the driving-high pad current less the same. All three states are swept on one common grid, so no interpolation enters the subtraction.

Voltage reference
   Pulldown and GND_clamp are tabulated against the pad voltage. Pullup and POWER_clamp are tabulated against VDDIO minus the pad voltage, as "Inside IO Circuits", section "IBIS Receiver Model", asks.

Sweep span
   Every table of every corner covers -3.6 V to 7.2 V, which is -VDDIO to 2·VDDIO of the highest corner (fast, 3.6 V). IBIS wants numbers, not NA, in the first and last rows of every column, and the kit file puts the three corners on one voltage axis. A span taken from each corner's own VDDIO would leave the typ and slow columns short at the ends of the fast span. Because the pullup and POWER_clamp axes are shifted by VDDIO, the pad itself is swept from min(-3.6 V, VDDIO - 7.2 V) to max(7.2 V, VDDIO + 3.6 V), which is -4.2 V to 7.2 V at slow.

Refinement
   The first pass runs the 100 mV grid. The four tables are then built from the sweeps as they stand, and each is reduced as described below, which gives the tolerance that table will be held to. For every interval of a table the interpolation error at the midpoint is estimated from the three-point second derivative as \|I''\|·h²/8, and the interval is split at its midpoint when that estimate passes a quarter of the table's tolerance at either of its ends, unless it is narrower than 20 mV. Between the rails the tolerance is the rail limit described under "Reduction" where that is tighter. The new points of every table are run in every state, one ngspice process per state and pass. Passes stop when no interval is split or after 8 passes. If the next pass would take the sweep past 400 points, the midpoints with the largest estimate over tolerance are run up to the 400th, the figure ``iv_point_limit_reached`` is set and the refinement stops. With no interval below 20 mV split, the finest spacing is 12.5 mV.

   The quarter is a margin for two effects. The three-point estimate ran up to two times low on tri30's pulldown near 6 V, where the curvature grows within an interval, and the reduction takes 90 % of each tolerance against the sweep points, so the sweep itself must stand well within the rest between them. "Fine-grid check" below gives the result against a uniform 12.5 mV sweep. An earlier rule split an interval only where its estimate passed 1 % of the pad current's full scale, which no interval of any pad ever did (``iv_passes = 1`` everywhere).

Reduction
   Each table is cut to at most 100 rows (the IBIS limit) by adding, one at a time, the sweep point that the linear interpolation of the rows kept so far misses most. Three rows are always kept: 0 V, VDDIO/2 and VDDIO on the table's own axis. Between 0 V and VDDIO a table must also meet the rail limit, the larger of 1 µA and 1 % of the swept value, because a share of a clamp's full scale is tens of µA when the clamp carries amperes at the span ends, and such an error shows as false leakage at the bias point (design review R11). The reduction takes the tightest of 0.05 %, 0.1 %, 0.2 %, 0.5 % and 1 % of the table's full scale that fits in 100 rows, aiming at 90 % of each limit to leave room for the five printed digits, and a table that misses 1 % stops the extraction. The tolerance each table meets is recorded in ``model.json`` under ``reduction``. An earlier ``make -j8 models`` run reduced at 1 % alone, and there the end points of tri30 at slow and fast missed 1 % of VDDIO (1.15 % and 1.10 %), because 1 % of a 66 mA to 142 mA full scale is 0.7 mA to 1.4 mA, which the 50 Ω fixture turns into 35 mV to 70 mV. With the ladder, every table of every pad-corner fits at 0.05 %.

V-t waveforms
-------------

Time zero
   Time zero is the 50 % point of the input ramp, 1 ns after the start of the run. Samples before it are dropped and the value at time zero is interpolated, so each waveform keeps the pad's delay from its data input.

Settling
   A waveform has settled when the last 10 % of its record stays within 0.2 % of VDDIO of its final value. The first run stops 10 ns after time zero. An unsettled run is repeated with the stop time doubled, up to four runs (80 ns), after which the extraction stops with the last movement named.

Resampling
   Each waveform is cut to at most 1000 points (the IBIS limit), ends included, by the same worst-point selection as the tables, and must rebuild the ngspice record within 0.02 % of VDDIO or 0.1 % of the waveform's own swing, whichever is smaller.

[Ramp]
   dV/dt is taken between the first 20 % and 80 % crossings of the swing of the 50 Ω waveforms as simulated (before resampling), rising into the 0 V fixture and falling into the VDDIO fixture. dV is 60 % of the swing, and R_load is 50 Ω.

End points
   The final value of each of the four waveforms is compared with the load-line solution of the reduced I-V tables. The driver table (pullup for rising, pulldown for falling) and both clamps are added on the pad-voltage range they have in common and solved against R_fixture to V_fixture, and exactly one crossing must exist. The difference in % of VDDIO is recorded per waveform, and the worst of the four is the figure ``endpoint_pct``. The specification bounds it at 1 % of VDDIO. The model step records the figure, and the merge and the sign-off benches apply the bound.

C_comp by TDR
-------------

The method follows "Inside IO Circuits", section "Pin Capacitance". The incident step V_inc is the mean of ``v(near)`` from half a round trip after the step until the reflection returns, less its mean before the step. The reflection from the pad reaches the near end one round trip (4 ns) after the step. Its area A against the final level of the record is integrated with the trapezoidal rule from that arrival to the end of the run, and

   C = 2·\|A\| / (Z0·V_inc)

with Z0 = 50 Ω. A capacitive pad gives a negative A, and the code computes C = -2·A/(Z0·V_inc), so a reflection of the wrong sign gives a negative C. The factor 2 holds for a shunt capacitance on a matched through line, which is what the two lines and the termination form. The record must reach two round trips past the step, the incident step must be at least 1 mV, and a C_comp outside 0 to 1 nF stops the extraction. The calibration deck runs the same arithmetic on the known capacitors, which checks the formula and its factor as well as the deck.

C_comp by AC analysis
---------------------

The AC check is a second simulation of C_comp, with its own deck and arithmetic. The pad sits in the same high-impedance state as for the TDR run, held at VDDIO/2, and the admittance into it gives C = Im(Y)/(2πf), interpolated on log frequency. The sweep runs from 10 MHz to 50.1 GHz at 20 points a decade. ngspice spreads a decade sweep evenly between its start and stop, so the stop sits a hair past 10^10.7 Hz, which puts 100 MHz and 1 GHz on sweep points. ``ac.json`` keeps the conductance Re(Y) beside C for the die network below. The model step records the value at 100 MHz (``ccomp_ac_100mhz_ff``), the value at 1 GHz (``ccomp_ac_1ghz_ff``) and the difference at 100 MHz in % of C_comp by TDR (``ccomp_ac_error_pct``), which a row of our own bounds at 2 % for every pad at every corner. ``tests/test_ac.py`` runs the deck on a test cell of known admittance (a capacitor, an R-C branch and a reverse-biased junction) and matches the formula within 1e-4. The AC check builds the pad's high-impedance state from the same sources and fixture as the TDR run, so it checks the TDR waveform, its timing and its arithmetic, and a fault in that shared set-up (a wrong enable level, say) would pass both.

At 1 GHz the pads show 17 % to 32 % less capacitance than at 100 MHz (table under "Results"). Part of each pad's capacitance sits behind several kΩ of series resistance in its protection diodes, and at high frequency that part is no longer charged within a cycle. C_comp is a single capacitor at the die, so it carries the low-frequency value, which is what a slow edge sees. An edge whose 20 % to 80 % time is below a few hundred ps has most of its energy around 1 GHz, and it sees a smaller load than C_comp. We expected the model's die node to slew slower than the pad on light loads. The correlation shows the opposite where a source drives the die, because the series resistance damps the pad's own edge and the lossless C_comp does not (section "Correlation", "Results"). The die network below describes that resistance.

Die capacitance network
-----------------------

Most of an IHP pad's capacitance is the junction capacitance of its antenna and ESD diodes, behind the series resistance of the diode models. Seen from the pad it is a few fF direct and about 100 fF behind 1.2 kΩ to 1.3 kΩ. A lossless C_comp of the full total charges faster than the pad on a fast edge and rings with the 2 nH package, and that is why every case that drives the pad from a source through a line misses its timing class (section "Correlation", "Results").

So every pad-corner is given a network from the die to ground: a direct capacitance C0 and one to three branches, each a resistor R_k in series with a capacitor C_k, with admittance

   Y(f) = j2πf·C0 + Σ_k j2πf·C_k / (1 + j2πf·R_k·C_k)

``curvewatch.network`` fits it to the AC admittance of the pad in the high-impedance state (``ac.json``) by least squares in the relative error \|Y_fit − Y\| / \|Y\| over the sweep points from 100 MHz to 30 GHz. For each order it first tries every set of time constants from a grid of 28 between 0.3 ps and 10 ns, with the capacitances of each set from non-negative least squares, and then refines every element of the best set together, in the logarithm of each element, so every element stays positive. An order in which an element holds less than 1e-4 of the total is not a network of that order. The smallest order whose worst relative error over the band is within 3 % is kept, and a pad-corner that no order fits within 3 % stops the model step with the order that came closest, its worst frequency and its error. The network's total C0 + ΣC_k must equal C_comp by TDR within 2 %, or the model step stops. ``model.json`` carries the network (``network``: ``c_direct``, ``branches`` with ``r`` and ``c``, ``order``, ``total``, ``fit_error_pct``, ``fit_worst_hz``, ``total_error_pct`` and the worst error of every order), and the bench prints ``network_order``, ``network_fit_pct`` and ``network_total_error_pct``. ``python -m curvewatch.network build/KIT`` prints the table under "Results". The branches are ordered by time constant.

The calibration bench fits a known network through the same AC deck: 10 fF direct in parallel with 1 kΩ in series with 100 fF (``[network_calibration]`` in ``config/loads.toml``). It must come back with one branch and every element within 2 %, which a row of our own holds as ``tdr_cal.network_error_pct``. That run is the second calculation of the fit. ``tests/test_network.py`` fits synthetic admittances of one branch and of two branches whose time constants differ by ten times, and gets every element back within 0.1 %.

The network is not in the kit file yet, because we found no form for it in a copy of the IBIS specification that we could read. The candidates and what we could read of each are these.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Form
     - What was read
   * - [Rgnd], [Rpower], [Rac], [Cac]
     - The IBIS 4.1 text of [Model], "Other Notes", as quoted in BIRD92: when any of them is used, Model_type must be Terminator. BIRD92.1 allows each of them once in a [Model], so at most one R-C branch. Our pads are Input, Output and 3-state.
   * - C_comp_pullup, C_comp_pulldown, C_comp_power_clamp, C_comp_gnd_clamp
     - Four capacitors from the pad to the four reference rails (IBIS 5.0 text as quoted in an IBIS committee message). There is no resistor, so they cannot carry a branch.
   * - [External Model], [External Circuit]
     - Multi-lingual extensions of IBIS 4.1 (BIRD75.8), with IBIS-ISS added by BIRD160.1. [External Model] replaces the buffer itself. We could not read the port, [Node Declarations] or [Circuit Call] rules in the specification's text.
   * - [C Comp Model]
     - An IBIS 7.1 keyword under [Model] that points to an IBIS-ISS or Touchstone description of the pad capacitance. We read of it only in the committee's thread on its draft and in a third-party reader's test. Its section of the specification was not readable here.

KiCad's IBIS reader (kibis, which feeds ngspice) writes only C_comp between the die and ground, reads [Rac] and [Cac] without using them, and stops on any keyword in a [Model] that it does not know, [C Comp Model] among them (its parser source). We found no documentation of the other board simulators on these keywords. Until a form is settled the kit file and every playback keep C_comp alone, and C_comp keeps the TDR total, so the correlation figures and the ``left_out`` rows are those of the lossless C_comp.

The solver, its switching coefficients and the twin already take the network (section "Playback"), each with C0 taken as C_comp less the branch capacitances and a direct part that is not positive refused, and the tests play it. They have no network to read from a file until its form is settled.

Input pad against the kit's Liberty
-----------------------------------

The kit's Liberty files give the ``pad`` pin of ``sg13g2_IOPadIn`` a capacitance of 0.2207 pF at typ (``sg13g2_io_typ_1p2V_3p3V_25C.lib``, with rise and fall ranges from 0.195 pF to 0.242 pF), 0.2209 pF at slow and 0.2205 pF at fast. Our C_comp of the same cell is 105.9 fF at typ, less than half of it. No row compares the two, because they do not measure the same thing.

- Our C_comp is the small-signal capacitance at VDDIO/2 of the kit's schematic netlist. That netlist has no bond pad and no wiring, and the kit's ``bondpad`` model is an empty placeholder.
- A Liberty pin capacitance is taken over a transition. To see how much of the difference that explains, ``extract swing`` runs the AC check at twelve pad voltages from 0 V to VDDIO and averages them, which is the charge over the full swing. For the input pad at typ that gives 110.3 fF (119.8 fF at 0 V, 105.0 fF at 1.5 V and 123.5 fF at 3.3 V), so the bias explains 4 % of the difference.
- The rest, about 110 fF, is not in the schematic netlist. The Liberty files do not say how their value was obtained, and a value taken from the extracted layout would hold the bond pad metal and its wiring, which is of that size. We cannot attribute it further from what the kit gives.

The command was ``.venv/bin/python -m curvewatch.extract swing --kit ihp-sg13g2 --pad in --corner typ --out build/ihp-sg13g2/in/typ``. It gave 217.3 fF for tri30, 109.5 fF for out4 and 159.3 fF for out16 in the same way.

Drive strength
--------------

``sink_ma`` is the pad current driving low with the pad at VDDIO, and ``source_ma`` is minus the pad current driving high with the pad at 0 V. Both are interpolated from the fine driving sweeps, before the high-impedance current is subtracted. The specification holds both within 5 % of the drive strength documented in the PDK at typ, 4.0 mA for out4, 16.0 mA for out16 and 30.0 mA for tri30 (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/doc/DriveStrengthSim.html``). The out16 rows are our own, with the same bound, until the specification takes them over. The kit document also lists FAST and SLOW columns, but it takes their supplies and temperatures from a module that it does not print, so no row compares them. Beside our fast and slow corners they read as follows.

=====  ======================  ======================  ======================  ======================
Pad    sink, fast / kit FAST   source, fast / FAST     sink, slow / kit SLOW   source, slow / SLOW
=====  ======================  ======================  ======================  ======================
out4   6.07 / 6.1 mA           6.27 / 6.4 mA           2.37 / 2.3 mA           2.36 / 2.3 mA
out16  24.26 / 24.5 mA         25.08 / 25.5 mA         9.46 / 9.3 mA           9.44 / 9.2 mA
tri30  45.49 / 46.0 mA         47.03 / 47.8 mA         17.75 / 17.4 mA         17.70 / 17.3 mA
=====  ======================  ======================  ======================  ======================


IBIS files
==========

``curvewatch.ibis`` writes IBIS 5.0 with one [Component] and one [Pin] per model, the pin named after the model. Numbers are written with five significant digits, and no written line is longer than 80 characters. Every driver carries Vmeas = VDDIO/2 of the typ column and a timing load of Rref = 50 Ω to Vref = VDDIO/2 with Cref = 0, because the weak pads cannot pull 50 Ω to ground near Vmeas (design review R3). The kit gives no package, so [Package] holds an assumed wire-bond package of R_pkg 0.2 Ω, L_pkg 2 nH and C_pkg 0.5 pF in every column, and [Notes] says so. An Input model carries Vinl and Vinh and neither a driver table, [Ramp], a waveform nor a timing load. Every file is read back from its own text and checked before it is written, as described below.

Candidate
   ``candidate.ibs`` holds one pad at one corner, that corner in all three columns, from the reduced tables and resampled waveforms of ``model.json``. Its component is named PAD_CORNER (``out4_slow``). It exists for playback. Before it is written, the Vmeas check and the fine-sweep check below run on each column.

Name lengths
   The writer and the reader hold names to the lengths of the IBIS specification, version 5.0: the [File Name] base name to 40 characters and its extension to 3 (section "General Syntax Rules and Guidelines"), [Component] to 40 and the [Pin] columns pin_name, signal_name and model_name to 5, 40 and 40 (section "Component Description"), and [Model] names to 40 (section "Model Statement"). We could read the [Component] rule in a copy of the specification's own text, and the others in the accepted change documents that set them (BIRD93.1 for the [Pin] columns and model names, BIRD102 for the file name). No copy of the [Manufacturer] rule could be read, so we hold [Manufacturer] to the 40 characters of [Component], which stands beside it. [Manufacturer] reads ``ihp-sg13g2 open PDK``, and the cell is named in [Source]. A name past its limit stops the writer before anything is written, and the reader names the file and line.

Column rules
   In the kit file every table, waveform, [Voltage Range] and [Temperature Range] takes typ from typ, min from slow and max from fast ("Inside IO Circuits", section "IBIS Receiver Model"), so the min column holds 125 °C and the max column -40 °C. C_comp is the exception. It is ordered by value, with min the smallest and max the largest of the delivered corners, and [Notes] says so.

NA columns
   A pad-corner that stands in ``signoff/pending`` as ``left_out`` fills its column with NA where the specification lets that column read NA, and the rest of the pad is delivered. The rule we could read is that of the I-V tables, in the text of IBIS 3.1 and 3.2 for [Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] as quoted on the IBIS users' list, and in the same words from a later version: "data is only required in the typical column. If minimum and/or maximum current values are not available, the reserved word "NA" must be used." No copy of the specification itself could be read through the search tool, and these quotations are the whole of what we read. The rules for [Ramp] and for the waveform tables were found only in a vendor's note and in a committee member's summary, so a driver (Output or 3-state) with a listed min or max corner is left out whole, and the merge names [Ramp], [Rising Waveform] and [Falling Waveform] as the keywords that force it. No NA rule was found for C_comp, [Voltage Range] or [Temperature Range], so they hold numbers. C_comp is ordered by value over the delivered corners alone, and a left-out corner's C_comp is never written. [Voltage Range] and [Temperature Range] keep the left-out corner's own conditions from ``config/kits.toml``. A pad whose typ column is listed is left out whole. Readers take an NA column as typ, which does not represent that corner, so [Notes] names every NA column with its corner and ``left_out`` row. The drive order check, the joint reduction, the fine-sweep check and the high-impedance current check run on the delivered columns, and the fine-sweep check refuses an NA column that holds a value. At present no column is NA: every IHP pad is listed at typ, and both gpiov2 settings meet every row at every corner.

Tables and waveforms
   The merge starts again from the fine sweeps of each corner. The three columns of a table share the union of their voltage points as printed, each column NA outside its own range, and are reduced together by the same ladder to at most 100 rows. The rows 0 V, VDDIO/2 and VDDIO of every corner are kept (0, 1.5, 1.65, 1.8, 3.0, 3.3 and 3.6 V), and each column meets the rail limit between 0 V and its own corner's VDDIO. The three waveforms of an edge and fixture share the union of their time points, each held at its final value past its own end, and are reduced together to at most 1000 rows within 0.1 % of each column's swing.

Fine-sweep check
   After the text is read back, every I-V column is compared with its corner's fine sweep at each swept voltage. Between 0 V and that corner's VDDIO it must meet the rail limit (the larger of 1 µA and 1 % of the swept value) and the reduction's tolerance, and elsewhere the tolerance of the reduction, as a share of the column's full scale. A miss stops the writer and names the model, table, column and voltage. A merged table whose clamps jumped from -0.4 V to 7.2 V once put 11 µA to 45 µA of false leakage at VDDIO/2, which no correlation case could see (design review R11). The merge prints the largest high-impedance pad current at VDDIO/2 of any model and column as written (table under "Results").

Order check
   For every driver the merge interpolates the fine pulldown current of each corner at half that corner's VDDIO. Unless min < typ < max, the merge stops and names the three currents. An Input model has no such check, and its C_comp follows the by-value rule like every other.

Misses
   Each pad-corner's figures are checked against every [[spec]] row of the specification and of ``signoff/sg13g2_io.toml`` that applies to that pad and corner. A pad-corner that misses and stands in ``signoff/pending`` as ``left_out:sg13g2_io:PAD/CORNER``, with its measured error as the reason, is left out with a note. A miss that is not listed stops the merge, and so does a listed pad-corner that now meets every row, until its row is removed. Every such pad-corner is named. Leaving a corner out moves the other columns (C_comp by value, the joint reduction), by 5 % to 10 % of a timing figure from candidate to trial (design review R19). So a listed pad-corner that passes the trial is written into a delivered file without its row (``KITFILE_without_PAD_CORNER.ibs``) and played there, and it counts as stale only when it passes in that file too. Where its pad would not be delivered even without the row, the trial decides. A pad with a column that has no model at all is left out of the kit file, with a note. When the merge is given the build folder, as ``make ibis`` does, it also plays back a trial file with every pad-corner and then the delivered file, and judges both by the correlation's class bounds (section "Correlation", "Playback of the kit file"). Only delivered columns are played, and no NA column.

End-point check per column
   The merge reads its written text back and, for every driver column, solves each waveform's fixture against that column's own written tables. Each final value must lie within the specification's end-point bound (1 % of VDDIO), taken from the ``endpoint_pct`` rows of the limits file, which must all give the same value. This pairs the tables and waveforms of one column as written, so a merge that takes them from different corners is caught (second review, case 1).

Vmeas check
   For every driver column of both the candidate and the kit file, the pulldown and the pullup, each with both clamps, are solved against Rref to Vref. The low level must lie below Vmeas and the high level above it, or nothing is written.

Pending list
   ``make test`` runs ``python -m curvewatch.pending signoff/pending`` before the sign-off run. It fails when the list holds a row in the sign-off command's NAME:CHECK form whose reason does not start with ``tool:``, a ``left_out:`` row that names no known configuration, pad or corner, or a row without a reason. The list may hold only ``plan:``, ``left_out:`` and ``tool:`` rows, so no accuracy check can stand on it while CI passes (design review R10).


Playback
========

The solver (``curvewatch.playback``) plays one column of a candidate file, read back from its text by the project's own reader, on a package, a line and a receiver. It is a fixed-step solver with the trapezoidal rule and a Newton iteration on each nonlinear node.

Circuit
   At the die the model sinks I(V, t) = k_u(t)·I_pullup(VDDIO − V) + k_d(t)·I_pulldown(V) + I_GND_clamp(V) + I_POWER_clamp(VDDIO − V), and C_comp charges. A model with a die network charges its direct part (C_comp less the branch capacitances) and each R-C branch instead. Each branch adds an internal node, integrated by the same trapezoidal rule, and is seen from the die as a conductance 1/(R + h/2C) and a share of its capacitor's history source, so the Newton iteration stays scalar. R_pkg and L_pkg run in series from die to pin and C_pkg sits at the pin. The line is lossless and is solved by the method of characteristics, so each end is a conductance 1/Z0 in parallel with a source from the other end's voltage and current one delay earlier. Within a step the driver side and the receiver side are therefore independent. On the driver side the inductor current and the pin voltage are linear in the die voltage and are eliminated, which leaves a scalar Newton on the die voltage. The receiver is a capacitor, a resistor to a termination voltage, or an IBIS Input model (C_comp and clamps, a scalar Newton). The step must divide the line delay, and a Newton step that has not reached 1 µV in 50 iterations stops the run with its time point.

Tables
   Tables are interpolated linearly and extrapolated linearly from their end segments, as ngspice's ``pwl()`` does in a B-source. A table with NaN or a voltage axis that is not strictly increasing is refused when the file is read.

Switching coefficients
   The two waveforms of an edge (50 Ω to 0 V and to VDDIO) are put on one time axis. At each sample Kirchhoff's current law at the die in each fixture, (V_fixture − V)/R_fixture = k_u·I_pullup + k_d·I_pulldown + clamps + C_comp·dV/dt, gives two equations in k_u and k_d, with dV/dt from a three-point derivative. With a die network the C_comp term is the direct part times dV/dt plus each branch's current, integrated along the waveform's own samples by the trapezoidal rule from a settled start. Where the system is singular the coefficients hold their last value, and the count of such samples is reported. None of the nine driver candidates has one.

Stimulus
   A bit pattern at a bit time starts from the settled state of its first bit. At each change of level the edge's coefficient table starts at the bit boundary, which is the V-t tables' time zero, so the pad's own delay is kept.

Each driver bench makes three checks of its candidate, and the input bench the twin check alone, written to ``playback.json`` by ``python -m curvewatch.twin --pad PAD --out build/ihp-sg13g2/PAD/CORNER``, which picks the checks by the candidate's Model_type.

Fixture replay
   Each extraction fixture is played back through the solver at a 1 ps step, and the worst difference from its V-t table in % of VDDIO is ``replay_pct``.

Twin
   ``curvewatch.twin`` builds the same circuit in ngspice from ``decks/twin.sp``: B-sources with ``pwl()`` tables, the solver's own k(t) as PWL sources, the same package, a T element for the line and the receiver, with a maximum step equal to the solver's step. Both waveforms are compared on the solver's time axis at the die and at the receiver. ``twin_vdiff_pct`` is the worst difference in % of VDDIO. For every edge, the Vmeas (VDDIO/2) crossing at die and receiver, measured from the stimulus edge, is compared with ngspice's, and ``twin_cross_ratio`` is the worst error over its allowance, the larger of 5 % of the ngspice delay and 2 ps. An edge with no crossing is a failure of the check, named with its edge.

Input model
   The input pad is played as a receiver. An ideal source behind 10 Ω switches between 0 V and VDDIO with the bit pattern, each edge a 100 ps ramp centred on its bit boundary, and drives a 50 Ω line into the pin. The package runs from the pin to the die, where the Input model's C_comp and both clamps sit. In the solver the Input model takes the driver's place at the die, with no pull-up or pull-down current, and the source is a resistor at the far end of the line whose termination voltage follows the ramp, sampled at every step. The twin (``decks/twin_receiver.sp``) builds the same circuit with a PWL source written from the same corner points. The die and the far end of the line are compared as for a driver.

The twin cases are set per pad in ``config/loads.toml``, with the assumed package (0.2 Ω, 2 nH, 0.5 pF), a 50 Ω line and the pattern 0110. The lines and receivers are scaled to the drive of each pad, so every edge crosses Vmeas within its bit.

=====  ============  ==========  ====================  ========
Pad    Case          Line delay  Receiver or source    Bit time
=====  ============  ==========  ====================  ========
out4   short_c       0.1 ns      1 pF                  15 ns
out4   long_open     0.5 ns      open                  20 ns
out16  short_c       0.25 ns     2 pF                  10 ns
out16  long_open     1.0 ns      open                  15 ns
tri30  short_c       0.25 ns     3 pF                  10 ns
tri30  long_open     2.0 ns      2 pF                  12 ns
in     source_short  0.25 ns     10 Ω source, 100 ps   5 ns
=====  ============  ==========  ====================  ========

The results below come from the ``playback.json`` files of ``make ibis`` at the commit that added them, and are the worst of the three corners.

=====  =====================  ===========================  ========================
Pad    replay_pct (% VDDIO)   twin_vdiff_pct (% VDDIO)     twin_cross_ratio
=====  =====================  ===========================  ========================
out4   0.024 (fast)           0.0058 (fast)                0.00062 (fast)
out16  0.022 (typ)            0.0014 (fast)                0.000053 (fast)
tri30  0.021 (typ)            0.0011 (fast)                0.00020 (fast)
in     none                   0.067 (every corner)         0.000067 (fast)
=====  =====================  ===========================  ========================

The input pad's worst difference is the same at every corner because it comes from one sample at the far end, at 5.45 ns, where the reflection from the pin reaches the source on a kink of its ramp, and it is an interpolation effect of the step rather than of the model. Its far-end crossing comes about 10 ps after the edge, set by the 10 Ω to 50 Ω divider, and is judged on the 2 ps floor, so it checks the source and the divider more than the model. The die crossing, about 325 ps after the edge, is the one that checks the model. The clamps of the input pad carry only about 1 mA at 3.6 V past a rail, so the die swings to 5.7 V and -2.4 V at typ, inside the tables' span of -3.6 V to 7.2 V.

The solver and ngspice were timed as whole processes on the same twin cases, side by side in one run, by ``.venv/bin/python -m curvewatch.twin --pad PAD --out build/ihp-sg13g2/PAD/typ --benchmark`` (best of three, on the 8-core development machine). The solver's process includes the Python start-up, the reading of the candidate and the coefficients. This is a benchmark and no test holds a time.

=====  =========  ==========  ===========  ================
Pad    Case       Solver (s)  ngspice (s)  ngspice / solver
=====  =========  ==========  ===========  ================
out4   short_c    1.26        7.05         5.6
out4   long_open  1.10        8.42         7.7
tri30  short_c    1.32        6.49         4.9
tri30  long_open  1.01        6.87         6.8
=====  =========  ==========  ===========  ================

The solver alone was timed on 1 µs at a 1 ps step, out4 at typ with the pattern 0110010100 repeated ten times at a 10 ns bit time, best of three on the 8-core development machine. It took 1.25 s with no package and no line into 3 pF, and 2.84 s with the package and a 1 ns line into 3 pF. The budget is 5 s. The run was::

   from curvewatch import playback as p
   driver = p.read_driver("build/ihp-sg13g2/out4/typ/candidate.ibs", "out4", "typ")
   stimulus = p.Stimulus("0110010100" * 10, 10e-9)
   p.simulate(driver, p.Package(0.2, 2e-9, 0.5e-12), p.Line(50.0, 1e-9), p.Capacitor(3e-12),
              stimulus, 1e-12, 1e-6)

An Input-model receiver at the pin, where die and pin are solved together, is the slowest case and was not timed in this run.


Correlation
===========

Each model is checked the way a board team checks a vendor model. It is played back on loads that no extraction deck uses, and the indexes of its waveform are compared with those of a reference ("IBIS Correlation Method Based on Product Board Measurement", sections "Curve comparison", "Index comparison" and "Index criteria"). Where the method takes a scope trace from the product board, we take the transistor-level ngspice waveform of the same pad at the same corner on the same load. This section describes the method on the IHP pads, and the gpiov2 pads follow it on cases of their own (section "Cases of the gpiov2 pads").

Cases
-----

The cases are the ``[[correlation.case]]`` entries of ``config/loads.toml``. The IHP cases are listed below. Every line is a lossless 50 Ω T line, and the assumed package (R_pkg 0.2 Ω, L_pkg 2 nH, C_pkg 0.5 pF) sits between the die and the line, in the reference and in playback alike. The stimulus is the pattern 0110010100 at the case's bit time, with every edge a 100 ps ramp centred on its bit boundary. In a driven case it moves the data input ``c2p`` between the core rails. In a source case it moves an ideal source between 0 V and VDDIO, placed behind its resistance at the far end of the line.

=====  =========  ==========  ==================  ========
Pad    Case       Line delay  Receiver or source  Bit time
=====  =========  ==========  ==================  ========
tri30  short_c    0.25 ns     3 pF                10 ns
tri30  long_open  2.0 ns      2 pF                20 ns
tri30  rx_pad     0.8 ns      sg13g2_IOPadIn      10 ns
tri30  term       1.0 ns      150 Ω to VDDIO/2    10 ns
tri30  clamp      1.0 ns      15 Ω source         20 ns
out16  short_c    0.25 ns     2 pF                10 ns
out16  long_open  0.25 ns     open                15 ns
out16  rx_pad     0.4 ns      sg13g2_IOPadIn      10 ns
out16  term       0.5 ns      500 Ω to VDDIO/2    10 ns
out16  clamp      1.0 ns      15 Ω source         20 ns
out4   short_c    0.1 ns      1 pF                15 ns
out4   long_open  0.15 ns     open                25 ns
out4   rx_pad     0.25 ns     sg13g2_IOPadIn      15 ns
out4   term       0.05 ns     2000 Ω to VDDIO/2   15 ns
out4   clamp      1.0 ns      15 Ω source         20 ns
in     short_c    0.25 ns     10 Ω source         10 ns
in     clamp      1.0 ns      15 Ω source         20 ns
=====  =========  ==========  ==================  ========

The probe is the far end of the line in the driven cases. Where a source drives the pad, which is every clamp case and both cases of the input pad, the probe is the die, ``v(pad)`` of the cell ahead of the package. In a source case the pad is held still: tri30 with ``c2p_en`` low, out4 and out16 driving low because they have no high-impedance state outside the gate-off fixture, and the input pad as it is. The clamp case's source doubles its step at the open pad end, so the die is driven past both rails and the clamp tables carry current (tri30 at typ reaches 4.43 V and -1.34 V in its reference).

In the rx_pad case the receiver is the input pad. The reference deck includes the input pad's prepared netlist, less the subcircuits and models that the driver's netlist already defines, which must be the same in text apart from white space, and loads its core output ``p2c`` with 10 fF as the extraction decks do. Playback puts the input pad's Input model at the far end: the candidate of the same corner when a candidate is played, and the same file's Input model when a kit file is played. Neither side has a package at the receiver.

Case search
-----------

The cases that the design gives for the strong drivers (short_c 0.25 ns into 3 pF, long_open 2 ns into 2 pF, rx_pad 0.8 ns, term 1 ns into 50 Ω, clamp 1 ns behind 10 Ω) are far too heavy for out4 and out16, and some of them broke a case rule (section "Case rules" below) on tri30 as well. The lines, loads, sources and bit times were therefore set by the case search of 2026-12-20, which ran each candidate value at typ, slow and fast at the reference step of 23 ps, on the development tree before commit 74955cc. The table lists every value that broke a rule and the value chosen, which is the one now in ``config/loads.toml``.

=====  =========  ============  ===========================
Pad    Case       Broke a rule  Chosen
=====  =========  ============  ===========================
tri30  term       50 Ω          150 Ω
tri30  long_open  12 ns bits    20 ns bits
tri30  clamp      10 Ω source   15 Ω source
out16  rx_pad     0.5 ns line   0.4 ns line
out16  long_open  1 ns line     0.25 ns line
out16  term       200 Ω         500 Ω behind a 0.5 ns line
out4   long_open  0.25 ns line  0.15 ns line, 25 ns bits
out4   term       1000 Ω        2000 Ω behind a 0.05 ns line
out4   clamp      10 Ω source   15 Ω source
in     clamp      10 Ω source   15 Ω source
=====  =========  ============  ===========================

On tri30 term at 50 Ω the 20 % and 80 % crossings were ill-conditioned at every corner, and on tri30 long_open with 12 ns bits the probe had not settled at slow and fast. out4 long_open at 0.25 ns put a plateau on Vmeas at fast, the one of design review R12, and the crossing moved by 198 ps under the offset against a limit of 60 ps. The 10 Ω clamp source broke a rule on three pad-corners: tri30 at slow (the first ring after the falling edge peaks at 0.75 V, 50 mV under Vinl), out4 at slow and the input pad at fast. Every clamp case now takes 15 Ω, and the input pad's short_c keeps its 10 Ω source. out4 term was first set to 2000 Ω, which held every rule at the search's settings, but with the reference decks' final settings (``trtol=1``, ``rel=10 abs=10``) its 20 % crossing at fast moved by 25.4 ps under the offset against a limit of 24.3 ps, and 3000 Ω behind the same 0.1 ns line held the rules at the reference step but not at half of it (the falling Vmeas crossing at fast moved by 1.14 times its limit at 11.5 ps, against 0.60 at 23 ps). With the staircase of a short, mismatched line the crossing's conditioning depends on the step, so the case now takes 2000 Ω behind a 0.05 ns line, whose worst crossing uses 0.61 to 0.71 of its limit at both steps and every corner (searches on the development tree after commit 74955cc).

One case could not be made well conditioned. On tri30 long_open at typ the first step at the open end settles at 2.75 V, just above the 80 % level of 2.64 V, so the 80 % crossing of each rising edge moves by about 59 ps under the offset against a limit of 35 ps. Lines of 1, 1.5 and 2 ns and receivers of 0.5, 1, 2 and 5 pF all gave the same. The case stays in the list, and its three rising arcs at typ are named failures.

Reference runs
--------------

Each case of a pad-corner is a make job of its own. ``python -m curvewatch.reference case`` renders ``decks/reference.sp`` for one case, runs it in ``reference/CASE/`` of the pad-corner, measures the probe, applies the case rules and writes ``ref_CASE.json``, and ``python -m curvewatch.reference collect`` gathers the records of the cases the run takes into ``reference.json``, so the cases of one pad-corner run side by side. A case that holds a 3-state pad of a shared folder in its high-impedance state is one circuit for every pad of that folder, and runs once a corner there (section "Cases of the gpiov2 pads"). The deck holds the unmodified pad cell with its supplies and controls, the stimulus, the package, the T line and the receiver. It runs ``tran`` to the end of the pattern plus a quarter step with the kit's reference settings (section "Transient settings"), which on IHP are a maximum step of 7.7 ps, 1.175 ps for the cases driven from a source, ``trtol=1`` and ``reltol=1e-4``, and gmin 1e-8, and its T line carries ``rel=10 abs=10``. A run that aborts, or whose raw file is missing or ends early, is a failure of its case with its log named, and the other cases still run.

Neither step divides a line delay or a bit time. The runs below, at the steps of the time (23 ps and 4.7 ps), led to the line's breakpoint control and to ``trtol=1``, which the transient settings study then kept, and to the finer step of the source-driven cases, which the study made finer again.

With the T line's default breakpoint control (rel = abs = 1) and ngspice's default trtol of 7, a 4.3 ps step stopped 5 of the 51 runs, and the 23 ps step stopped the long runs (bits of 20 ns and more) with "Timestep too small" on the core supply's branch (``vvdd#branch``), at times such as 42.1 ns, 64.2 ns, 159.6 ns and 198.3 ns, with a time step at the floating-point resolution of the time (2.9e-23 s at 200 ns). On one such deck, ``method=gear``, ``trtol=1``, ``abstol=1e-10`` and a print step of 100 ps each let the run finish, while ``minbreak=1e-12`` and a stop time a quarter step off did not. With ``trtol=1`` alone, half the step still stopped three runs (out4 term at typ, out4 clamp at slow, out16 clamp at typ). Raising the line's own breakpoint control to ``rel=10 abs=10`` let all three finish, with or without ``trtol=1``, and in a third of the time (out4 term at typ, half step: 6.2 s against 17.3 s), so the stops came from breakpoints that the line set in quiet stretches.

The line's breakpoint control hardly moves the edges, but trtol does. On tri30's clamp case at slow the die's 20 % to 80 % rise time was:

=========  ==================  ==================  ==================  ==================
Max step   rel 1, trtol 1      rel 10, trtol 1     rel 1, trtol 7      rel 10, trtol 7
=========  ==================  ==================  ==================  ==================
23 ps      37.61 ps            37.61 ps            42.59 ps            42.59 ps
11.5 ps    37.74 ps            37.74 ps            38.26 ps            38.26 ps
2.1 ps     37.36 ps            37.36 ps            37.35 ps            37.35 ps
=========  ==================  ==================  ==================  ==================

At the default trtol the 23 ps step is 5.2 ps long against an allowance of 2 ps, and the step study would have failed it. The reference decks therefore take ``trtol=1`` and give the line ``rel=10 abs=10`` (``line_rel`` and ``line_abs`` in ``config/loads.toml``). These runs were made on decks of the development tree after commit 74955cc, one folder each under ``/tmp``.

The edge times were first checked for convergence on two source-driven cases at five steps, on decks with ``trtol=1`` and the line's default breakpoint control (development tree before commit 74955cc). The table gives the 20 % to 80 % rise time of the first rising edge.

============  ================  ================
Maximum step  in, short_c, typ  out4, clamp, typ
============  ================  ================
23 ps         42.99 ps          40.61 ps
4.3 ps        42.90 ps          40.93 ps
2.1 ps        42.92 ps          41.02 ps
1.03 ps       42.92 ps          stopped
0.51 ps       42.92 ps          stopped
============  ================  ================

The input pad's edge moves by at most 0.09 ps, but out4's moves by 0.41 ps from 23 ps to 2.1 ps, about a fifth of its 2 ps allowance. The step study at 23 ps confirmed it: with ``trtol=1`` and ``rel=10 abs=10`` every index of every case stayed within a fifth of its bound except the die edges of the clamp cases of out16 (0.51 to 0.56 of the bound) and out4 (0.21 to 0.23). These die edges take 40 ps to 55 ps from 20 % to 80 %, so their allowance is the 2 ps floor or a little more. The source-driven cases (every clamp case and both cases of the input pad) therefore took their own maximum step of 4.7 ps, which divides neither their 1 ns or 0.25 ns line nor their bit time. At 9.4, 4.7 and 2.35 ps the clamp case's die edges gave (decks of the development tree after commit 74955cc):

=============  ==========================  ==========================  ==========================
Case           9.4 ps, rise / fall         4.7 ps, rise / fall         2.35 ps, rise / fall
=============  ==========================  ==========================  ==========================
out16, typ     39.09 / 49.77 ps            38.83 / 49.81 ps            38.83 / 49.91 ps
out16, slow    39.51 / 46.77 ps            39.50 / 46.94 ps            39.46 / 47.07 ps
out16, fast    39.03 / 52.35 ps            38.65 / 52.38 ps            38.59 / 52.44 ps
out4, fast     38.71 / 48.95 ps            39.02 / 49.15 ps            39.09 / 49.22 ps
=============  ==========================  ==========================  ==========================

From 4.7 ps to 2.35 ps no edge moves by more than 0.13 ps, against a fifth of the bound of 0.4 ps to 0.5 ps. The indexes held, but the waveforms did not: the transient settings study found the die waveform of out4's clamp case at typ 0.61 % of VDDIO off its quarter-step run at 4.7 ps and 0.19 % at 2.35 ps, on the first edge that reaches the die, against the limit of 0.1 %. Only 1.175 ps brought it within the limit.

Reference step study
~~~~~~~~~~~~~~~~~~~~

``make step-study`` runs every case of every IHP pad-corner again at half its step, into ``reference_step0.5.json`` and the run folder ``reference_step0.5/``, and ``python -m curvewatch.reference study`` compares each index at the two steps. The study passes when no index moves by more than a fifth of its class bound and every case is measured at both steps.

The step study was last run at the steps of the time (23 ps and 4.7 ps, halved to 11.5 ps and 2.35 ps), not at the present ones, whose candidates the transient settings study held to quarter-step runs instead. That run, of the development tree at commit cf92ca9 with out4's term case at 2000 Ω behind 0.05 ns (the tree of the commit that follows it), measured all 51 cases at both steps, and no index moved by more than 0.069 of its bound, against the limit of 0.2. The table gives the worst move of each pad-corner.

==========  =========  ==========================  ================
Pad-corner  Case       Index and arc               Move over bound
==========  =========  ==========================  ================
out4/typ    clamp      rise time bit 7 rising      0.042
out4/slow   clamp      fall time bit 8 falling     0.044
out4/fast   term       fall time bit 8 falling     0.069
out16/typ   clamp      fall time bit 6 falling     0.041
out16/slow  clamp      fall time bit 8 falling     0.056
out16/fast  clamp      rise time bit 1 rising      0.027
tri30/typ   clamp      fall time bit 8 falling     0.029
tri30/slow  clamp      fall time bit 3 falling     0.046
tri30/fast  clamp      rise time bit 7 rising      0.023
in/typ      short_c    rise time bit 1 rising      0.004
in/slow     short_c    fall time bit 3 falling     0.005
in/fast     clamp      rise time bit 7 rising      0.005
==========  =========  ==========================  ================

Two earlier studies failed and led to the settings above. With ngspice's default trtol and ``rel=10 abs=10``, 43 indexes moved by more than a fifth of their bound, all of them die edges of the clamp cases, up to 2.37 times the bound (tri30 at slow, fall time). With ``trtol=1`` at the common 23 ps step, 19 still did, on the clamp cases of out16 (up to 0.56) and out4 (up to 0.23), which gave the source-driven cases their 4.7 ps step.

Reference costs
~~~~~~~~~~~~~~~

At 23 ps and 4.7 ps, in the development run of ``make ibis report`` at commit cf92ca9, the 51 reference runs took 787 s of ngspice: 146 s for out4, 216 s for out16, 396 s for tri30 and 30 s for the input pad. At the converged steps they took 1197 s in the whole run of commit 34dfa49: 215 s for out4, 341 s for out16, 587 s for tri30 and 55 s for the input pad. The IHP pads then need 22 minutes of ngspice on one core before playback and correlation, against the budget of 10 (section "Costs"), which is a miss of the design.

Indexes
-------

``curvewatch.indexes`` measures the indexes below on the probe of each case, with Vmeas = VDDIO/2 and the input pad's Vinl = 0.8 V and Vinh = 2.0 V. The arcs are those of the pattern 0110010100, whose bits are counted from 0.

=======================  ===================  ==========================================================
Index                    Arcs                 Definition
=======================  ===================  ==========================================================
High DC level            bits 1-2             mean over the last 10 % of the two-bit high run
Low DC level             bits 3-4             mean over the last 10 % of the first two-bit low run
Overshoot                after bit 1 rising   highest voltage from the first rising edge to the end
Downshoot                after bit 3 falling  lowest voltage from the first falling edge to the end
High-level valid pulse   bits 5 and 7         time above Vinh during a one-bit high pulse
Low-level valid pulse    bit 6                time below Vinl during the one-bit low pulse
Rise time, fall time     every edge           20 % to 80 % of the swing between the two DC levels
Edge monotony            every edge           no move against the edge larger than 1 % of VDDIO between its 20 % and 80 % points
Vmeas delay              every edge           from the bit boundary to the Vmeas crossing, not aligned
=======================  ===================  ==========================================================

A crossing is the first one within its edge's window, which runs from the edge's bit boundary to the next edge's. A valid pulse opens within its own bit and closes before the edge after its closing edge. Playback is aligned on the reference at Vt = VDDIO/2 on the first rising edge, as in section "Curve comparison": every window of the playback is moved by the time between the two Vt crossings. The Vmeas delay keeps the stimulus as its origin and is never aligned, so the pad's own delay is judged as well. An index that cannot be produced (no crossing, a window outside the record, an 80 % point before the 20 % point) is a failure of its arc with the reason, never NA.

Case rules
----------

Two rules are checked on each corner's own reference, and never on playback, so they cannot be tuned to a model's error.

Settling
   Over the second bit of every two-bit run (bits 2, 4 and 9), the probe stays within 2 % of VDDIO of its DC level.

Conditioning
   Every timing crossing, at Vmeas, Vinh, Vinl and the 20 % and 80 % points, is found again with its threshold held and the waveform offset by +0.5 % and by -0.5 % of VDDIO. The larger move must stay below half of that index's timing allowance (the allowance is given under "Class bounds").

A case that breaks a rule keeps its place in the list, and each break is a named failure in ``reference.json`` with the pad, case, arc, threshold and move (for example ``ill-conditioned rise_time bit 1 rising at 80% = 2.64 V: moves 59.4 ps under a 0.5 % of VDDIO offset, limit 34.9 ps``). It counts in ``corr_failed_arcs``.

Class bounds
------------

``python -m curvewatch.correlation`` plays a pad-corner's candidate on each of its cases at a 1 ps step, aligns it, measures the same indexes and compares them with the reference of that corner, into ``correlation.json``. Every index belongs to a class with one bound, and each class gives the pad-corner one figure, the worst over its cases and arcs.

======  ======================================  =====================================  =======================  ========
Class   Indexes                                 Bound                                  Figure                   Limit
======  ======================================  =====================================  =======================  ========
timing  Vmeas delay, edge times, valid pulses   5 % of the reference or 2 ps, larger   ``corr_timing_ratio``    1
level   high and low DC level                   2 % of VDDIO                           ``corr_level_pct``       2
shoot   overshoot and downshoot                 10 % of the reference swing            ``corr_shoot_pct``       10
shape   edge monotony                           equal                                  ``corr_shape_mismatch``  0
======  ======================================  =====================================  =======================  ========

``corr_timing_ratio`` is the worst error over its allowance, ``corr_level_pct`` is in % of VDDIO and ``corr_shoot_pct`` in % of the reference swing. A fifth figure, ``corr_failed_arcs``, counts every index that the reference or the playback could not produce and every break of a case rule, and its limit is 0.

Method tables and histograms
----------------------------

``make report`` (``python -m curvewatch.report``) writes ``build/report/ihp-sg13g2/`` from the ``correlation.json`` of every pad-corner. ``report.md`` follows the report of "IBIS Correlation Method Based on Product Board Measurement", section "Measurement Correlation – Generate a Report": the buffer (cell, model, kit and the conditions of each corner), the topology of each case (package, line, far end and bit time), the files that made it (netlist, reference decks, and the kit file whose columns are played), the waveforms and the parameter comparison, and the verdict of each pad-corner against the class bounds. The method's engineer, board and environment have no counterpart here, because the reference is our own ngspice run.

Waveforms
   The method's curve comparison offsets the scope trace to meet the typical simulation at Vt and sets it over the fast, typical and slow simulations (section "Measurement Correlation - Curve comparison"). For every pad, case and corner the report draws that page with matplotlib into ``overlays/PAD_CASE_CORNER.png``. The corner's reference is shifted once onto the typ column's playback at Vt, and the min and max columns stay on the stimulus time axis, so the spread from slow to fast stays visible (design review R23). The columns are those of the delivered kit file where it holds the pad, else of the trial file, each played on its own corner's case, with the receiver pad's candidate of that corner for rx_pad. The thresholds (Vmeas, Vinh, Vinl and the reference's 20 % and 80 % points) are drawn as lines, and every row of that corner's comparison that is past its bound is marked with a cross where it is measured. A Vmeas delay is measured from the stimulus edge, and alignment at Vt = Vmeas would put the curves on top of each other at exactly that point, so the unaligned reference is drawn dashed and Vmeas delays are marked on it. A second page, ``PAD_CASE_CORNER_worst.png``, shows a window around the worst arc, four times its own value on either side, at least 200 ps and at most half a bit. ``overlays.json`` records the worst arc of every page, and a page whose reference, playback or alignment is missing stops the report with its pad, case and corner named. The pages are generated files under ``build/`` and are not committed.

``PAD_CASE.md`` holds the method's table for one pad and case. Its test value is the reference at typ, and its fast, typical and slow values are playback of the max, typ and min columns, each on the case at its own corner. The comparative result says whether the test value lies between the fast and slow values and which is closest, or beyond the fast or the slow one, and monotony reads Equal or Differs. The remark is (test − closest)/test in %, and NA for a voltage index whose test value lies within 5 % of VDDIO of 0 V. ``report.md`` gives the five figures of every pad-corner with the arc of each worst one, every row past its bound with the reason, and a text histogram of the signed error of each index over every pad, corner, case and arc. ``histograms.png`` draws the same histograms with the class bounds dashed. The full tables are in ``doc/results.rst``.

Note that the method's table sets every column against the typ reference, as the method does with its one scope trace, while the class bounds compare each column with the reference of its own corner.

Playback of the kit file
------------------------

The kit file's columns differ from the candidates (C_comp is ordered by value and the three columns of a table are reduced together), so ``make ibis`` plays the written file back too. The merge first writes ``build/ibis/sg13g2_io_trial.ibs`` with every pad-corner, the listed ones included, plays each column on its own corner's cases and judges every pad-corner by the class bounds and the sign-off rows. An unlisted pad-corner that misses stops the merge, and so does a pad-corner that stands in ``signoff/pending`` but meets every bound as a candidate and in the trial file, whose row is then stale. The merge then writes the delivered file without the listed pad-corners and plays it back once more, because leaving a corner out changes the others. A miss there removes the file and stops the merge. The figures of each played file go to ``build/report/ihp-sg13g2/NAME.json``.

When every pad has a listed corner, no kit file is written. Make therefore tracks the merge record ``build/ibis/sg13g2_io.merge.json``, which says whether the file was written and which models it holds, in place of the kit file.

Receiver pad
------------

The input pad's candidate is the receiver of three other pads' rx_pad cases, so benches of several pads can ask for it side by side. ``python -m curvewatch.receiver`` builds the whole of the input pad at one corner (staging, I-V sweep, TDR, AC, model and candidate) under the lock file ``build/ihp-sg13g2/in/CORNER.lock``. Each file is written under a temporary name and renamed into place, and it is rebuilt only when its stored key differs. The key covers the netlist, the header, the extraction code and configuration, the IBIS writer and the receiver module (``shared.receiver_key``). ``candidate.key`` holds the key and the sha256 of the candidate's text. A driver's rx_pad reference includes the netlist staged in that folder, and its correlation reads the candidate under the same lock and refuses it, with the file named, when ``candidate.key`` is missing, its key is stale, the candidate is missing or its text does not match the recorded sha256. Make runs the step on every call, and it touches its files only when it builds them. Every playback of an rx_pad case takes the receiver pad's candidate at the same corner, the candidate's own correlation, the trial file's and the delivered file's alike, whatever column of the input pad a kit file delivers, and each played column's line and record name it ("receiver: the in candidate at slow", design review R21).

Results
-------

The figures below come from ``make release-check`` on a clean clone of commit 34dfa49 (section "Costs"), with the references at the settings of section "Transient settings", read from ``correlation.json``, from ``build/report/ihp-sg13g2/`` and from the merge's output. Every IHP pad-corner misses at least one bound, so every one stands in ``signoff/pending`` as ``left_out:sg13g2_io:PAD/CORNER`` with its measured error, and ``build/ibis/sg13g2_io.ibs`` is not written. Only the trial file was played back, because no pad has all three corners left to deliver. The table gives each pad-corner's timing figure as a candidate and as a column of the trial file, and the worst arc of the candidate.

==========  =========  =====  ===================================  ==========  =========  ===============================
Pad-corner  Candidate  Trial  Worst timing arc                     Reference   Playback   Also past its bound
==========  =========  =====  ===================================  ==========  =========  ===============================
out4/typ    5.39       5.39   clamp, fall time, bit 8              48.4 ps     35.4 ps    corr_shape_mismatch 3 (trial 3),
                                                                                          corr_failed_arcs 2 (trial 2)
out4/slow   5.40       5.16   clamp, fall time, bit 6              47.5 ps     34.7 ps
out4/fast   5.27       5.58   clamp, fall time, bit 6              49.3 ps     36.3 ps    corr_shape_mismatch 9 (trial 9)
out16/typ   4.85       4.85   clamp, fall time, bit 3              49.9 ps     37.8 ps
out16/slow  4.69       4.55   clamp, fall time, bit 3              47.1 ps     36.1 ps
out16/fast  4.44       4.87   clamp, fall time, bit 3              52.4 ps     40.8 ps
tri30/typ   17.88      17.88  clamp, low-level valid pulse, bit 6  19969.6 ps  2120.1 ps  corr_failed_arcs 3 (trial 3)
tri30/slow  1.50       1.61   short_c, fall time, bit 6            1431.5 ps   1323.9 ps
tri30/fast  17.88      17.88  clamp, low-level valid pulse, bit 6  19966.8 ps  2111.8 ps
in/typ      5.44       5.44   short_c, rise time, bit 1            42.9 ps     31.2 ps
in/slow     5.45       5.38   short_c, rise time, bit 1            42.9 ps     31.2 ps
in/fast     5.40       5.47   short_c, rise time, bit 1            42.9 ps     31.3 ps
==========  =========  =====  ===================================  ==========  =========  ===============================

The converged references moved no timing figure by more than 0.06 from the run at 23 ps and 4.7 ps (commit cf92ca9), and the figures past their bounds are the same, with one exception. out4's rx_pad case at typ now fails two rising arcs by rule: their 80 % crossing moves 87.3 ps under the 0.5 % offset, which is its limit to the tenth of a picosecond, so it is not below it.

The main miss is the edge at the die where a source drives it. On both cases of the input pad and on the falling edges of out4's and out16's clamp cases, the die takes 42 ps to 53 ps from 20 % to 80 % at transistor level, and playback is 10 ps to 13 ps faster, which is 4.4 to 5.5 times the allowance. The rising edges of those clamp cases miss by 1.03 to 4.01 times the allowance, and tri30's clamp-case rising edges by 1.39 to 1.65 times. The model's C_comp is a lossless capacitor at the die, and with the 2 nH of L_pkg it rings with little damping. The pad's own capacitance falls by about 30 % from 100 MHz to 1 GHz in the AC check (the input pad at typ gives 105.3 fF and 73.7 fF), a sign of capacitance behind resistance that damps the transistor-level edge. A larger C_comp does not close the gap: played back with its C_comp scaled by 1.5 to 3, the input pad's candidate at typ moved its short_c rise time only from 31.2 ps to 34.8 ps, against 43.0 ps in the reference (development tree before commit 74955cc).

The other misses are listed below.

- tri30 term: the edges are slower in playback, 1.02 to 2.41 times the allowance at typ and 1.37 to 1.59 times at fast. An independent trial of the models had found the same miss, and edge-time accuracy is taken up by a later issue.
- tri30 clamp, low-level valid pulse at typ and fast: the reference stays below Vinl for the whole 20 ns bit, while playback rings back above Vinl 2.1 ns after the falling edge.
- tri30 short_c at slow: the fall time, 1.43 ns in the reference and 108 ps shorter in playback, 1.50 times the allowance.
- tri30 long_open at typ: the three rising arcs whose 80 % crossing is ill-conditioned (section "Case search") count as failed arcs.
- out4's edge monotony: playback moves against the edge where the reference does not, on rx_pad at typ (3 edges) and fast (6 edges) and on long_open at fast (3 edges). On rx_pad at fast the rising edges' Vmeas delay is also 1.14 to 1.16 times the allowance.
- out4 rx_pad at typ: the two rising arcs whose 80 % crossing is ill-conditioned at the limit count as failed arcs.

Levels and shoots lie within their bounds everywhere. The worst level error is 0.04 % of VDDIO (tri30 at typ, against 2 %), and the worst shoot error is 3.86 % of the reference swing (out16's max column in the trial file, against 10 %).

Planted faults
--------------

The three writer faults are ``[[fault]]`` entries of ``signoff/sg13g2_io.toml``, each a patch under ``tests/faults/`` that the sign-off command applies to a copy of the tree. The design asks that the swapped waveforms and the C_comp unit fail a delivered pad's ``corr_timing_ratio`` row. No IHP pad-corner is delivered, so there is no such row to fail, and both faults are judged by out16's ``corr_level_pct`` at typ through ``make corr-check``, which prints the figure and exits 1 when it is past its class bound (the entries expect "past its bound"). On a clean tree that figure is 0.016 %. The figures with each fault were measured in copies of the tree with the patch applied.

.. list-table::
   :header-rows: 1
   :widths: 16 28 22 34

   * - Fault
     - Patch
     - Build and command
     - Result
   * - ``swap_vt``
     - rising and falling waveforms swapped
     - ``make candidates``, then ``make corr-check``
     - ``corr_level_pct`` 100 %, ``corr_timing_ratio`` 17.8
   * - ``ccomp_pf``
     - C_comp in fF written as pF
     - ``make candidates``, then ``make corr-check``
     - ``corr_level_pct`` 67 %, ``corr_timing_ratio`` 143
   * - ``power_clamp_ground``
     - POWER_clamp referenced to ground
     - ``make candidates``
     - stops in the candidate writer, naming [POWER Clamp]

The POWER_clamp fault never reaches playback. The candidate writer compares each written table with its fine sweep, and the flipped axis fails with "the written rows do not span the fine sweep". The design's catch for it, ``tri30.corr_shoot_pct`` on the clamp case, is therefore not exercised by this fault. ``tests/test_correlation.py`` plays the same fault past the writer: out4's candidate with its POWER_clamp table referenced to ground, against the correct model as reference. The solver then finds no die voltage on the clamp case past the rail, and the case fails by name (``corr_failed_arcs``), so the fault is not passed unseen, but it fails as a failed arc and not as a shoot or level figure.


The sky130 gpiov2 cell
======================

The second kit is sky130, with one cell, ``sky130_fd_io__top_gpiov2``, at two drive settings. Both are the strong push-pull drive mode (DM = 110). gpio_fast has the slew control off (SLOW = 0) and gpio_slow has it on (SLOW = 1). They are written as two 3-state models of one component, ``sky130_gpiov2``, in ``build/ibis/sky130_gpiov2.ibs``, under the same column rules, order check, timing load and assumed package as the IHP file.

======  ===========  =======  ========  =========  =======  ============
Corner  IBIS column  Process  VCCD (V)  VDDIO (V)  T (°C)   RES and CAP
======  ===========  =======  ========  =========  =======  ============
typ     typ          tt       1.80      3.3        25       typical
slow    min          ss       1.60      3.0        100      high
fast    max          ff       1.95      3.6        -40      low
======  ===========  =======  ========  =========  =======  ============

The corners are set in ``signoff/sky130_gpiov2.limits.toml``, and ``config/kits.toml`` repeats them. The models are read through ``libs.tech/combined``. The header of a corner is the section of ``sky130.lib.spice`` for its process, written out with whole paths, with the resistor and capacitor files swapped for the high or low ones where the corner asks for them, because the kit pairs its passive corners with typical transistors only. This is the text that the sign-off command writes, so a bench finds a folder that ``make`` built up to date. Every run folder gets the kit's ``combined/spinit`` (``ngbehavior=hsa`` and ``ng_nomodcheck``) with ``set num_threads=1`` appended.

Netlist and kit traps
---------------------

``curvewatch.netlist`` copies ``sky130_fd_io__top_gpiov2`` and the 95 subcircuits it instantiates out of ``libs.ref/sky130_fd_io/spice/sky130_fd_io.spice``, keeping the kit's lines as they are, continuation lines included. One kit line is changed. The instance ``XI1`` of ``sky130_fd_io__signal_5_sym_hv_local_5term`` is an ``esd_nfet_g5v0d10v5`` of w = 5.4 µm, below that model's only bin (wmin = 17.495 µm), and it gets the ``nfet_g5v0d10v5`` model of the same size. The instance is found by rule, from the bins in the kit's model file, and the prepared netlist is compared with the kit's text of the same subcircuits as it is written, so one more changed line stops the preparation (``netlist.check_prepared``). The runs below confirm each kit trap, each an operating point of the cell with gpio_fast's pins, run alone in a folder of its own.

==============================  ========================  ==========================================  ======
Run                             Netlist, start-up file    Result                                      Wall
==============================  ========================  ==========================================  ======
typ                             kit netlist, kit spinit   stops, "could not find a valid modelname"   3.1 s
                                                          on the w = 5.4 µm ESD transistor
typ                             prepared, kit spinit      runs                                        8.7 s
slow (ss, res and cap high)     prepared, no              stops, "Fatal: pdits = -1.14566e-05 is      2.9 s
                                ``ng_nomodcheck``         negative" on an ``nfet_05v0_nvt`` bin of
                                                          the control logic's level shifters
slow                            prepared, kit spinit      runs                                        4.9 s
typ                             prepared, no              runs, so the pdits trap is a slow-corner    8.6 s
                                ``ng_nomodcheck``         one (the ss corner narrows the device)
==============================  ========================  ==========================================  ======

Every sky130 run prints "unrecognized parameter (tref) - ignored" for the metal resistor models (``res_generic_m1`` to ``m4``, ``tref = 30``). ngspice's resistor has no tref, so their temperature coefficients are taken from TNOM (27 °C), which a three-resistor deck at 30 °C confirmed. The links are a fraction of an ohm, so this is of no consequence. The run check accepts this one message, by its whole text, for this kit alone (``accepted_messages`` in ``config/kits.toml``). Every other "ignored" still fails a run.

Pin states and rails
--------------------

The cell is instantiated by pin name. ``config/pads.toml`` holds the pins shared by both settings in a ``cell_pins`` table and each setting's own pins (DM and SLOW) in its pad entry, and a deck is refused when a port has no node, a pin is not on the cell, or a pin is set twice. Every other input is held in the normal output state: ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H and HLD_H_N at VDDIO, ENABLE_VDDIO and INP_DIS at VCCD, HLD_OVR, IB_MODE_SEL, VTRIP_SEL and the ANALOG pins at 0 V. INP_DIS high keeps the input buffer from drawing crowbar current during the sweeps. The amux buses are tied to VSSA. PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H are resistor taps of the pad with nothing else on them, so they are tied to the pad and carry no current. The core outputs IN, IN_H, TIE_HI_ESD and TIE_LO_ESD drive 10 fF each. OE_N is low to drive and high for high impedance.

=================================  ==========  =============================
Rails                              Level       Role
=================================  ==========  =============================
VSSIO, VSSIO_Q, VSSD, VSSA         0 V         ground rails of the clamp split
VDDIO, VDDIO_Q, VDDA, VSWITCH      VDDIO       power rails of the clamp split
VCCD, VCCHIB                       VCCD        core rails, no pad current
=================================  ==========  =============================

The clamp split and its sum check are as on IHP, with the currents of the four rails of each group added.

Shared folder
-------------

SLOW acts only on the pre-driver's slew, so the high-impedance sweep, the TDR run and the AC run of a corner are the same for both settings, and so are the driving sweeps once the pad has settled. All four are built once, in ``build/sky130/gpiov2_common/CORNER/``, with gpio_fast's pins, and both settings read them from there. Each result is a make job of its own (``extract shared --result NAME``), with a key and a lock of its own, so a setting waits only for the results it reads (design review R18). Its key covers the staged netlist and header, the code and configuration, and its own deck alone: a change to the TDR deck moves the key of ``tdr.json`` and rebuilds the TDR run, and not the sweeps. The job stages the netlist and header under the folder's lock file (``CORNER.lock`` beside the folder) and then holds that lock shared, so the four jobs of a corner run side by side. A job whose netlist or header differs from the staged one takes the lock alone to stage its own, which waits for every job still building from the present inputs. The result is then built under its own lock (``CORNER.iv.lock``, ``CORNER.tdr.lock`` and so on) if its stored key differs, written to a name of the process's own and renamed into place, so two benches started side by side wait for one build of each result and never read a half-written file. The driving sweeps start on the high-impedance sweep's points, so their job follows that of ``iv.json``. A setting's I-V step waits for ``iv.json`` and ``drive.json``, and its model step for ``tdr.json`` and ``ac.json``. A setting reads a shared result only when its key equals the key of the setting's own netlist and header for that result, and fails naming the file otherwise. Make runs the shared jobs on every call, and they touch their files only when they build them.

==============  ==============================================================  ===========
File            Holds                                                           Run folder
==============  ==============================================================  ===========
``iv.json``     the high-impedance sweep, refined on the clamp tables           ``iv/``
``drive.json``  the driving sweeps, started on the high-impedance sweep's       ``drive/iv/``
                points and refined on the pullup and pulldown tables
``tdr.json``    C_comp by TDR                                                   ``tdr/``
``ac.json``     the AC admittance                                               ``ac/``
==============  ==============================================================  ===========

The driving sweeps add their refinement points in all three states, so every pullup and pulldown point is an exact difference of two sweeps at the same voltage. The clamp tables come from the high-impedance sweep alone, so both models carry the same clamps. A setting's own I-V step then runs no ngspice at all. It reads both files and writes its ``iv.json`` from them. gpio_fast, whose pins build the folder, always does this, and gpio_slow does it at the corners that its ``shared_drive`` list in ``config/pads.toml`` names. At a corner left off that list, gpio_slow sweeps its own driving states on the shared high-impedance grid, as both settings did before.

``make setting-check CORNER=...`` sweeps gpio_slow in all three states on the shared grids and holds each to gpio_fast's shared sweep, point by point, within the reduction tolerance (1 % of full scale, and between the rails 1 µA or 1 % of the value). The high-impedance state is swept on the grid of ``iv.json`` and the driving states on the grid of ``drive.json``, and the check fails naming every state past the tolerance. A corner goes on gpio_slow's ``shared_drive`` list only where the check passes. The check at every corner, run with ``make setting-check CORNER=typ`` (and slow and fast) on the development tree of commit 1fd6ba5 after the shared folders of that commit's whole run were built, gave the worst points below, each as a share of the reduction tolerance there.

======  =====  ======  ==================  ============  ================  =============
Corner  State  Points  Share of tolerance  At            Difference        Tolerance
======  =====  ======  ==================  ============  ================  =============
typ     off    142     4.1e-9              2.2 V         4.1e-15 A         1 µA
typ     low    231     2.2e-6              2.95 V        1.65e-9 A         0.754 mA
typ     high   231     9.1e-11             3.2 V         2.7e-15 A         29.4 µA
slow    off    144     4.0e-9              1.9 V         4.0e-15 A         1 µA
slow    low    258     2.5e-6              1.9 V         1.22e-9 A         0.494 mA
slow    high   258     8.6e-11             1.95 V        1.4e-14 A         0.166 mA
fast    off    140     4.9e-8              2.4 V         4.9e-14 A         1 µA
fast    low    234     1.9e-6              1.4 V         1.78e-9 A         0.925 mA
fast    high   234     5.0e-11             3.0 V         1.1e-14 A         0.212 mA
======  =====  ======  ==================  ============  ================  =============

gpio_slow's driving states sit within 2.5e-6 of the tolerance of gpio_fast's at every corner, so ``shared_drive`` lists all three corners and gpio_slow sweeps nothing of its own. Both settings therefore carry the same I-V tables, and they differ only in their V-t waveforms and [Ramp].

Runs in one process
-------------------

Parsing the gpiov2 netlist and its operating point take several seconds, so analyses that share a netlist and corner run in one ngspice process, with ``alter`` commands between them. The driving sweeps run both states in one process (``alter Voe_n``, ``alter Vout``), and every refinement pass runs its three states in one. The four V-t fixtures run in one process, the data ramp and the fixture voltage altered between them (``alter @Vdata[pwl]``, ``alter Vfixture``). The TDR and AC runs each have a circuit of their own. The IHP pads take the same batched decks, except that the gate-off fixture of out4 and out16 is a netlist of its own.

``ONE_PER_RUN=1`` runs every analysis in a process of its own. We measured the two side by side: gpio_fast at typ, from the same built shared folder, batched on one core and with ``ONE_PER_RUN=1`` on another, both started together with ``taskset`` in clones of commit e1ac3f4 while two CI runs used the other cores. Both wrote the same model (76.28 mA sink, end point 0.231 %, 231 I-V points).

=========================  ===============  ===============  =====
Step                       batched          one per run      ratio
=========================  ===============  ===============  =====
I-V sweeps                 4 runs, 1063 s   11 runs, 1143 s  0.93
V-t fixtures               2 runs, 362 s    5 runs, 372 s    0.97
whole job, wall            1429 s           1518 s           0.94
whole job, CPU             1111 s           1168 s           0.95
=========================  ===============  ===============  =====

The ratio is 0.94, far from the goal of 0.5. Parsing and the operating point cost only 5 s to 8 s a run, while a DC point-state costs about 1 s and an 80 ns fixture about 60 s, so batching saves little. The four fixtures in one process took 256 s against 250 s for the four alone.

DC options
----------

Before the sweeps left the kit's compatibility mode (next section), ngspice fell back to gmin stepping at nearly every point of a gpiov2 sweep at the fast corner, and ``gminfactor=1000`` (ngspice's default is 10) lets each stepping reach its point in fewer, larger gmin steps. It now matters for the first three points of each fast sweep alone. The kit's DC options are set in ``config/kits.toml`` (``[sky130.dc]``) and reach the I-V decks alone. ``make dc-study`` sweeps every state of gpio_fast on the start grid (142 to 145 points) at every corner with and without the option, one ngspice process per state, and holds the pad, ground-rail and power-rail currents of the two runs within a thousandth of the reduction tolerance of each other (``curvewatch.study``, ``dc_agreement``). The table gives the worst point of each state, as a share of that thousandth, from the run of commit 989fc7e's tree, with twelve other runs on the 8 cores.

======  =====  ================  ================  ==================  =============  ==========
Corner  State  CPU without (s)   CPU with (s)      Share of 1/1000     Current        At
======  =====  ================  ================  ==================  =============  ==========
typ     off    73.7              75.2              0.00027             power rails    0.1 V
typ     low    74.7              71.1              0.00071             ground rails   0.2 V
typ     high   100.7             94.4              1.5e-7              power rails    0.2 V
slow    off    53.5              55.1              0                   equal          every point
slow    low    56.3              56.2              0                   equal          every point
slow    high   54.9              55.0              0                   equal          every point
fast    off    361.2             201.4             0.0012              power rails    1.9 V
fast    low    471.6             210.1             0.0017              ground rails   1.9 V
fast    high   353.1             212.2             0.000054            power rails    3.6 V
======  =====  ================  ================  ==================  =============  ==========

The option moves no current by more than 1.7e-6 of the reduction tolerance (1.7 nA at 1.9 V, fast, driving low, where a thousandth of the tolerance is 0.96 µA) and halves the fast corner, while typ and slow need no stepping and do not change. Every sky130 sweep takes it.

Compatibility mode of the sweeps
--------------------------------

The sky130 start-up file sets ``ngbehavior=hsa``, and in HSPICE compatibility mode ngspice 45 solves every point of a DC sweep as a fresh operating point from its junction start (``dctrcurv.c`` calls ``CKTop`` with ``MODEINITJCT`` at each point when the mode is ``hs``). It never starts a point from its converged neighbour. At typ and slow that cold start takes 55 to 94 Newton iterations a point, and at fast it never converges: the iteration is caught in a two-cycle of the amux control logic (``ana_en_i`` and ``int_pd_on_n`` swap between 0.37 V and -0.76 V on every iteration), so ngspice falls back to gmin stepping at every point. ngspice reads the mode again whenever it reads a file, so the I-V decks of a kit with ``compatibility = "a"`` in ``[KIT.dc]`` put ``set ngbehavior=a`` and a ``source`` of a script that holds only its ``*ng_script`` title line at the head of their control block. The netlist is still parsed in the kit's mode, and the sweeps then run in plain ngspice mode, each point starting from the last. Only the I-V decks take the switch, because it holds for the rest of the ngspice process, and B-source expressions with ``^`` or ``**`` change meaning with the mode. The I-V decks use ``pwl()`` alone.

The cause was found in copies of the shared folders' sweep decks of the development build at commit 8244cb9, run with ngspice outside the make flow, one candidate at a time. The figures are CPU seconds per point-state, about 2 s of parsing included, and the agreement is the worst pad, ground-rail or power-rail current against the project's own raw files as a share of its full scale. The first five rows are at fast, high impedance, on the 20 points from 0 V to 1.9 V (2.04 s a point-state as the deck stood) or on the whole grid of 109 points (1.61 s).

=============================================================  ======  =========  =========  =============  ============
Candidate                                                      Points  Before     After      gmin stepping  Worst share
=============================================================  ======  =========  =========  =============  ============
1 GΩ to ground on the 78 nodes that reach no rail at 1.0 V     20      2.04       2.52       every point    1.6e-8
sweep downwards from 1.9 V                                     20      2.04       2.27       every point    2.1e-13
reltol 1e-4 in place of 1e-6                                   109     1.61       1.44       every point    4.7e-13
transient ramp up and down, 10 ns each way, averaged           109     1.61       0.23       none           8.3e-5
``noopiter``                                                   20      2.04       1.36       every point    5.0e-13
mode switched off, high impedance, fast                        109     1.61       0.115      3 points       1.1e-7
mode switched off, high impedance, typ                         113     0.47       0.071      none           1.5e-7
mode switched off, high impedance, slow                        115     0.36       0.052      none           1.9e-7
mode switched off, driving, fast                               280     1.30       0.086      6 points       2.3e-7
mode switched off, driving, typ                                284     0.45       0.057      none           1.8e-7
mode switched off, driving, slow                               288     0.28       0.041      none           1.6e-7
=============================================================  ======  =========  =========  =============  ============

The conductances, the sweep direction, a looser reltol and ``noopiter`` leave the cold start in place, so they change little. A 1 ns ramp misses the tolerance (0.5 of full scale) and a 10 ns ramp meets it, but the ramp costs two to four times the warm sweep. With the mode switched off, the first three points of each fast sweep (and of each state after an ``alter``) still fall back to gmin stepping, and every later point converges from its neighbour. Swept downwards or outwards from VDDIO/2 with the mode off, the currents agree within 2e-7 of full scale, so the warm continuation finds no other branch of the cell's latches. ``tests/test_sweep.py`` sweeps a hand-made pad with and without the switch and holds the two within the table tolerance. The costs of the make flow with the switch are in section "Costs".

Settling and TDR lines
----------------------

A gpiov2 waveform creeps toward its final value long after its edge. On gpio_fast at typ, falling into 50 Ω to VDDIO, the pad is at 1.11 V at 12 ns, 0.76 V at 80 ns and 0.73 V at 160 ns, which is where the load line of the I-V tables lies (run of commit 997b5ee). The gates of the strong pull-down (``pd_h<3>`` and ``pd_h<4>``) keep charging through long-channel pull-ups once the pre-driver's bias returns, which is the cell's own behaviour and stays in the waveforms. So the V-t runs start at 80 ns and double until the last 10 % settles. Their step, trtol and reltol come from the study in section "Transient settings", whose 1 ns maximum step lets ngspice stride through the creep while its truncation-error control keeps the edges fine.

The TDR runs stopped with "Timestep too small" on nodes of the amux at the breakpoints of the T lines. The table lists the runs of the fast-corner and slow-corner decks that led to the choice, all at the 1 ps step and default trtol of the time. Gear integration on lossless LTRA lines (an ``O`` element with r = g = 0, L = Z0·TD and C = TD/Z0 over a length of 1) is the only one that completed, so this kit's TDR runs and its calibration take both (``tdr_method`` and ``tdr_line`` in ``config/kits.toml``). The sky130 sign-off runs its own calibration bench with this kit's lines, integration and TDR settings.

======  ======================================  ==========================================
Corner  Lines, integration, options             Result
======  ======================================  ==========================================
slow    T, trapezoidal                          stops at 2.00 ns on ``xmux_a_q0.mid``
slow    T, trapezoidal, ``rshunt=1e12``         stops at 2.00 ns on ``ngb_pad_vpmp_h``
slow    T, Gear                                 completes, C_comp 572.8 fF
fast    T, Gear                                 stops at 4.00 ns on ``hld_i_h``
fast    T, Gear, gmin 1e-10                     stops at 4.00 ns on ``hld_i_h``
fast    T, Gear, gmin 1e-9                      stops at 4.00 ns on ``nga_pad_vpmp_h``
fast    T, trapezoidal, gmin 1e-10              stops at 5.93 ns on ``nga_pad_vpmp_h``
fast    T, Gear, ``rshunt=1e9``                 stops at 4.00 ns on ``xmux_b_q0.net79``
fast    LTRA, Gear                              completes, C_comp 588.6 fF
======  ======================================  ==========================================

Cases of the gpiov2 pads
------------------------

Both drive settings are correlated as the IHP drivers are, on the cases below at every corner (``config/loads.toml``). There is no rx_pad case, because the kit has no input pad of its own and we do not model the gpiov2 cell's own input path as a receiver. The valid-pulse indexes therefore take the LVTTL levels Vinl = 0.8 V and Vinh = 2.0 V, assumed as for the IHP input pad and not extracted (``input_levels`` in the sky130 table of ``config/kits.toml``). The stimulus moves ``OUT`` between the core rails with ``OE_N`` low, and every other pin is held as in extraction.

=========  =========  ==========  ========================  ========
Pad        Case       Line delay  Receiver or source        Bit time
=========  =========  ==========  ========================  ========
gpio_fast  short_c    0.25 ns     3 pF                      10 ns
gpio_fast  long_open  2.0 ns      2 pF                      30 ns
gpio_fast  term       1.0 ns      150 Ω to VDDIO            20 ns
gpio_fast  clamp      1.0 ns      15 Ω source               20 ns
gpio_slow  short_c    0.25 ns     3 pF                      40 ns
gpio_slow  long_open  0.25 ns     open                      40 ns
gpio_slow  term       1.0 ns      150 Ω to VDDIO            100 ns
gpio_slow  clamp      1.0 ns      15 Ω source, shared       20 ns
=========  =========  ==========  ========================  ========

In the clamp case the pad is in its high-impedance state (``OE_N`` high), which is one circuit for both settings, just as for the shared high-impedance sweep, TDR and AC runs. Its reference therefore runs once a corner, in ``build/sky130/gpiov2_common/CORNER/reference/clamp/``, with gpio_fast's pins, under a lock of its own in that folder. Whichever setting asks first runs it, and the other waits and reads the written ``ref_clamp.json``, whose key covers the netlist, the corner header, the code and the case's table, so a setting whose netlist or header differs runs it again rather than read a stale record. Both settings must give the case the same table, or the configuration is refused.

The cases started from the strong driver's cases of the design (short_c 0.25 ns into 3 pF, long_open 2 ns into 2 pF, term 1 ns into 50 Ω to VDDIO/2, clamp 1 ns behind 15 Ω as for IHP), and were changed where a trial run at typ broke a case rule. The trial runs were made on the development tree of this change with the reference settings below, on the staged netlists of a whole build of commit 5544ddd.

=========  =================================  ==========================================================  ==========================
Pad        Case tried                         Rule broken at typ                                          Chosen
=========  =================================  ==========================================================  ==========================
both       term, 50 Ω to VDDIO/2              Vmeas crossings move 117 ps to 347 ps, limit 62 ps          150 Ω to VDDIO
both       term, 50 Ω to ground               high level 1.36 V (gpio_fast), below Vmeas                  150 Ω to VDDIO
both       term, 50 Ω to VDDIO                low level 1.01 V (gpio_fast), above Vinl, not settled       150 Ω to VDDIO
gpio_slow  term, 150 Ω to VDDIO, 40 ns bits   low run 1289 mV from its level, limit 66 mV                 100 ns bits
gpio_fast  long_open, 15 ns bits              low run 456 mV from its level, limit 66 mV                  30 ns bits
gpio_slow  long_open, 2 ns line, 40 ns bits   not settled (190 mV), Vinh and Vmeas crossings move 2 ns    0.25 ns open line
gpio_slow  long_open, 0.5 ns line             80 % crossing moves 645 ps, limit 253 ps                    0.25 ns open line
gpio_slow  short_c, 20 ns bits                high run 72 mV from its level, limit 66 mV                  40 ns bits
=========  =================================  ==========================================================  ==========================

The gpiov2 driver goes through a state in which neither output device conducts. A termination to VDDIO/2 then holds the far end on Vmeas until the other device turns on, so every Vmeas crossing sits on a plateau whatever the resistance (on gpio_fast the far end rests near 1.6 V to 1.8 V for about 1 ns, and on gpio_slow near 1.79 V for 15 ns). A termination to a rail has no such plateau at Vmeas. 50 Ω is too heavy for this driver (its pull-up is about 71 Ω and its pull-down about 22 Ω at typ), and 150 Ω to VDDIO keeps the low level at 0.30 V (gpio_fast) and 0.36 V (gpio_slow). With the slew control on, each output device acts in two stages. A small device switches within a nanosecond, and the main device follows over tens of nanoseconds. On capacitive loads the small device alone finishes the edge in about 7 ns, but under a DC load the pull-down reaches full strength only about 80 ns after the edge, and on an open line the small device's step leaves a staircase whose steps can sit on a threshold. gpio_fast's strong pull-down rings on the 2 ns open line with a period of about 8.5 ns, and decays to within 66 mV only about 25 ns after the edge.

Reference settings of the gpiov2 pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The V-t settings of this kit (1 ns maximum step, ``trtol=1``, ``reltol=1e-4``) are slow on the reference decks. With the package and the T line in the deck, ngspice's truncation-error control holds the step near 6 ps even in quiet stretches, where the far end carries a ripple of about 30 µV, so on this case the maximum step hardly matters. The trials below ran gpio_fast short_c at typ, each against the same case at a 50 ps maximum step, ``trtol=1`` and ``reltol=1e-4``, with the worst index move as a share of its class bound. They ran side by side with other runs on the eight cores, so their wall times compare with each other only.

======================================  ========  ==========  ==========================
Settings (``reltol=1e-4`` in each)      Points    Wall time   Worst move over its bound
======================================  ========  ==========  ==========================
50 ps, trapezoidal, trtol 1             9793      861 s       (the comparison run)
1000 ps, trapezoidal, trtol 1           8960      612 s       0.014
1000 ps, trapezoidal, trtol 1, vntol    9404      644 s       not compared
1000 ps, Gear, trtol 1                  6107      409 s       0.034
1000 ps, trapezoidal, trtol 3           4377      272 s       0.052
1000 ps, Gear, trtol 3                  3007      197 s       0.101
1000 ps, Gear, trtol 7                  2082      148 s       0.120
1000 ps, trapezoidal, trtol 7           2774      215 s       0.148
======================================  ========  ==========  ==========================

The vntol row is ``vntol=1e-4``, and ``vntol=1e-5`` gave 9440 points, so the ripple is not what holds the step. The worst move is on a fall time in every row. We take a 1 ns maximum step (for the cases driven from a source too), the trapezoidal rule, ``trtol=3`` and ``reltol=1e-4`` (``reference`` in the sky130 table of ``config/kits.toml``), which costs less than half of ``trtol=1`` and moves no index of that case by more than a twentieth of its bound. The clamp case was tried once at these settings (8813 points, 624 s, every case rule held at typ). Its run at a 20 ps step and ``trtol=1`` was stopped after 20 minutes, so the source-driven case was not compared with a finer run.

These trials ran only gpio_fast's short_c at typ. ``make step-study KIT=sky130`` then ran every case of both settings at every corner again at half the maximum step (500 ps, ``trtol=3``), on the build of the release check of commit 4ad01b3, on six cores. It fails: ten index moves pass a fifth of their bound, on six pad-corners, so these settings are not converged by the design's rule, and the truncation-error control does not make the maximum step irrelevant after all on the long, the terminated and the source-driven cases.

=========  ======  =========  ==============================  ===================
Pad        Corner  Case       Index and arc                   Move over bound
=========  ======  =========  ==============================  ===================
gpio_fast  slow    long_open  monotony, bit 6 falling         changes
gpio_fast  fast    long_open  rise time, bit 1 rising         0.617
gpio_fast  fast    long_open  rise time, bit 5 rising         0.581
gpio_fast  fast    clamp      fall time, bit 3 falling        0.444
gpio_slow  typ     term       rise time, bit 1 rising         0.453
gpio_slow  typ     term       Vmeas delay, bit 1 rising       0.298
gpio_slow  fast    term       rise time, bit 1 rising         0.537
gpio_slow  fast    term       rise time, bit 7 rising         0.228
gpio_slow  fast    term       Vmeas delay, bit 7 rising       0.383
gpio_slow  fast    clamp      fall time, bit 3 falling        0.444
=========  ======  =========  ==============================  ===================

Every other case moves no index by more than 0.182 of its bound (the clamp case at typ), and short_c by no more than 0.036 anywhere. The clamp rows of both settings are the one shared run. The misses do not change the verdict of any pad-corner, because each misses its timing bound by at least 1.80 times the allowance on arcs that move by less than 0.2 of it, but a finer maximum step for the long, terminated and source-driven cases, with its study, is still owed. The half-step runs also break more case rules on gpio_slow at fast (four crossings of short_c instead of one), which shows how close to their limits those crossings lie.


Correlation results of the gpiov2 pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make release-check`` on a clean clone of commit 4ad01b3, read from ``correlation.json`` of each pad-corner (the candidate's columns). Every gpiov2 pad-corner misses the timing bound, so all six stand in ``signoff/pending`` as ``left_out:sky130_gpiov2:PAD/CORNER`` with their measured error, both pads are left out whole, and ``build/ibis/sky130_gpiov2.ibs`` is not written. The trial file's columns give the same figures within 0.07 of the timing ratio.

=========  ======  ======  ==========  ===========  ==========  ======  ====================================
Pad        Corner  Timing  Level       Shoot        Shape       Failed  Worst timing arc
                   ratio   (% VDDIO)   (% swing)    mismatches  arcs
=========  ======  ======  ==========  ===========  ==========  ======  ====================================
gpio_fast  typ     2.31    0.214       1.61         4           1       short_c, fall time, bit 3 falling
gpio_fast  slow    2.00    0.252       3.09         2           0       short_c, fall time, bit 6 falling
gpio_fast  fast    1.80    0.094       2.36         0           4       term, rise time, bit 7 rising
gpio_slow  typ     8.99    0.026       0.67         9           8       long_open, fall time, bit 8 falling
gpio_slow  slow    9.61    0.140       3.56         1           9       term, low-level valid pulse, bit 6
gpio_slow  fast    9.24    0.023       0.39         5           5       long_open, fall time, bit 8 falling
=========  ======  ======  ==========  ===========  ==========  ======  ====================================

Levels and shoots lie well within their bounds (2 % of VDDIO and 10 % of the swing). The timing misses are of two kinds.

- gpio_fast: playback's edges are about 12 % faster than the transistor-level ones. On short_c at typ the fall time is 1321 ps in the reference and 1168 ps in playback, 2.31 times its allowance of 66 ps, and the same edge misses by 2.00 at slow. As on the IHP pads, playback is the faster, and its die is a lossless C_comp (about 580 fF) behind the 2 nH package, because the die network fitted to the AC admittance (section "Die capacitance network") is not written into the kit file.
- gpio_slow: playback misses by 9 to 10 times the allowance. On its open line at typ the last fall takes 4.78 ns from 80 % to 20 % in the reference and 2.63 ns in playback. On the term case at slow the low-level valid pulse is 13.5 ns in the reference and 19.9 ns in playback. We have not traced the cause. These edges come from the two-stage output devices described in section "Cases of the gpiov2 pads", whose hand-over from the small device to the main one depends on the load, while playback scales one pair of V-t tables taken into 50 Ω.

The edge monotony differs on 1 to 9 edges of gpio_slow and up to 4 of gpio_fast, where the reference's small-device step shows as a plateau or a reversal that playback does not have, or the other way round.


Case rules at run time
~~~~~~~~~~~~~~~~~~~~~~

The trials held every case rule at typ on the cases as first set, but the whole run breaks rules on nine of the 18 cases that a setting runs on its own, each a named failure of its arcs in ``reference.json`` (``make release-check`` on a clean clone of commit 4ad01b3). The shared clamp case holds every rule at every corner.

=========  ======  =========  =========================================================================
Pad        Corner  Case       Rules broken
=========  ======  =========  =========================================================================
gpio_fast  typ     term       high pulse of bit 5 at Vinh, where the first incident step rests near 2.0 V
gpio_fast  fast    term       Vmeas crossing of bit 5 rising (66 ps against 49 ps)
gpio_fast  fast    long_open  low run not settled (149 mV against 72 mV), 80 % crossing of bit 1 rising
gpio_slow  typ     long_open  80 % and Vmeas crossings of bits 5 and 7 rising
gpio_slow  typ     term       80 % crossings of bit 1 rising and of every falling edge
gpio_slow  slow    term       low run not settled (268 mV against 60 mV), low pulse at Vinl, every 80 % crossing
gpio_slow  fast    short_c    80 % crossing of bit 1 rising (156 ps against 133 ps)
gpio_slow  fast    long_open  20 % crossings of every rising edge
gpio_slow  fast    term       80 % crossing of bit 7 rising
=========  ======  =========  =========================================================================

Every one of these lies on a plateau of the small output device or of the first incident step, which moves with the corner, so no single line or termination that we tried keeps every crossing of gpio_slow off them. The cases stay as they are, and their broken arcs count in ``corr_failed_arcs``. They do not decide the verdict, because every gpiov2 pad-corner misses its timing bound on arcs that hold every rule (gpio_slow at slow, whose worst arc is a broken one, misses by 8.49 times the allowance on short_c's fall time of bit 6).


Costs
=====

The costs below are ngspice's wall time per run, read from the ``runtime.tsv`` files of ``make release-check`` on a clean clone of commit 9727d45 on the eight cores of the development machine, with nothing else running. The earlier figures are those of the release check of commit 34dfa49 on six cores (``taskset -c 2-7``), while a two-core CI run used the other two. Up to eight runs went side by side, so a run's wall time is close to its CPU time. Between the two the sweeps left the kit's compatibility mode (section "Compatibility mode of the sweeps"), the AC run reached 50 GHz, and each shared result became a job of its own. The IHP extraction decks did not change, so the IHP moves are those of the machine's load.

=======  =========================================  ======  ===============  ===============
Kit      Kind of run                                Runs    34dfa49 (s)      9727d45 (s)
=======  =========================================  ======  ===============  ===============
IHP      I-V sweeps                                 70      25.0             20.8
IHP      V-t fixtures                               9       51.8             43.5
IHP      TDR                                        12      37.3             31.9
IHP      AC                                         12      2.8              2.4
IHP      reference runs                             51      1197.2           1136.4
sky130   high-impedance sweeps, shared              11      391.8            62.2
sky130   driving sweeps, shared                     12      1474.5           228.8
sky130   V-t fixtures                               14      445.5            351.0
sky130   TDR                                        3       276.1            274.6
sky130   AC                                         3       9.0              8.4
=======  =========================================  ======  ===============  ===============

The gpiov2 extraction took 925 s of ngspice, or 15 core-minutes, against its budget of 60 for both settings at every corner, where it took 2597 s (43 core-minutes) before. The IHP pads took 1235 s, or 21 core-minutes, against their budget of 10, of which the 51 reference runs at their converged steps take 1136 s. This is a miss of the design.

A DC point-state of gpiov2 costs the following, each the sweeps' ngspice time over their point-states, about 2 s of parsing per run included, against a budget of 0.3 s.

======  =====================  ==================  =====================  ==================
Corner  High impedance (s)     Point-states        Driving (s)            Point-states
======  =====================  ==================  =====================  ==================
typ     0.120                  142                 0.127                  551
slow    0.089                  144                 0.061                  630
fast    0.231                  140                 0.214                  562
======  =====================  ==================  =====================  ==================

Before the switch a point-state cost 0.66 s at typ, 0.38 s at slow and 1.59 s at fast. A V-t job costs 45 s to 91 s and a TDR run 67 s to 126 s. Each shared result is a job of its own, so the TDR and AC runs of a corner go beside its sweeps. The longest chain of jobs that must run one after another is the fast corner's: staging, the high-impedance sweep (32 s), the driving sweeps (282 s), then gpio_slow's model and playback, 378 s (6.3 minutes) from staging to its last playback file, against the budget of 20 minutes. Before the split, the fast corner's one locked step took about 20 minutes. The build (``candidates ibis report``) took 413 s from the corner headers to the sky130 kit file, and the whole release check 536 s (8.9 minutes), sign-off included.

Reference runs of the gpiov2 pads
---------------------------------

The gpiov2 reference runs were first timed in ``make release-check`` on a clean clone of commit 4ad01b3, on six cores (``taskset -c 2-7``) with eight jobs at a time, while a two-core CI run used the other two cores, so a run's wall time is well above its CPU time there. The same run's IHP reference runs took 2910 s against 1136 s in the quiet run of commit 9727d45 above, which gives a measure of the load.

=========  =========  ========  ========  ========
Pad        Case       typ (s)   slow (s)  fast (s)
=========  =========  ========  ========  ========
gpio_fast  short_c    302       172       487
gpio_fast  long_open  446       222       295
gpio_fast  term       212       150       275
gpio_slow  short_c    234       215       267
gpio_slow  long_open  238       218       275
gpio_slow  term       235       209       200
shared     clamp      630       610       514
=========  =========  ========  ========  ========

The 21 runs took 6405 s, and the gpiov2 extraction in the same run 2464 s, so the gpiov2 pads took 148 core-minutes against their budget of 60 for both settings at every corner. Even at half these figures, which is about what the quieter run of commit 9727d45 suggests, the references alone would fill the budget. This is a miss of the design, like the IHP pads' reference cost. Each case is a job of its own and starts as soon as its pad-corner is staged, so the longest chain is still the fast corner's extraction (section "Costs"), followed by the correlation and the merge.

CI's cost
---------

CI runs ``make test`` with the IHP kit whole and the sky130 sample (typ, both settings). The table gives each item of a run of ``bash .ci/run`` on a clean clone of commit 34dfa49 with an empty HOME, restricted to two cores (``taskset -c 0,1``). The CPU figures are ngspice's, from the runtime records, and the wall figures are from the log and the files' times.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - ngspice (s)
     - Wall (s)
   * - environment (virtual environment, packages)
     -
     - 24
   * - unit tests (972)
     -
     - 47
   * - benches side by side in a clean tree (``make race``)
     -
     - 314
   * - IHP extraction, 12 pad-corners
     - 89
     -
   * - IHP reference runs, 51
     - 1079
     -
   * - playback twins, IHP and the sample
     - 145
     -
   * - sample: shared folder at typ (sweeps, TDR, AC)
     - 532
     -
   * - sample: V-t fixtures of both settings
     - 130
     -
   * - build, in all (``candidates ibis report``)
     - 1975
     - 1049
   * - sign-off, both configurations, with three faults
     -
     - 121
   * - whole run
     -
     - 1560

The build's ngspice time, 1975 s, fills most of the 2098 core-seconds that its 1049 s of wall time give on two cores, so the whole run (26 minutes) is close to the sum of its items. It is within the CI budget of 45 minutes on two cores. The same CI of commit 30ea476, which changed documents and the sky130 benches' time-outs alone, took 24 min 32 s on a fresh clean clone and two cores.

The gpiov2 correlation added its sample of cases to CI. With short_c, term and clamp of gpio_fast and short_c and clamp of gpio_slow at typ, the CI run of commit 4ad01b3 on two cores, beside the release check on the other six, had spent 17.5 minutes on the unit tests and the race benches and was still in the gpiov2 reference runs when it was stopped at 54.7 minutes. Those five cases cost about 1380 s in the release check beside it (section "Reference runs of the gpiov2 pads"), and the clamp case alone 630 s, so the sample now holds short_c and term of gpio_fast and short_c of gpio_slow, about 750 s, and the clamp case runs in the whole run only. The machine's cores slow each other down: ``make race`` took 656 s on two cores at commit a4ba40a and 723 s at commit 5544ddd, before the gpiov2 cases, the two run side by side on four cores while a CI run used the other two, but it took 1197 s inside a CI run of a4ba40a whose first 21 minutes shared the machine with the step study on the other six cores. CI is therefore timed with nothing else running.

Last whole run of the sky130 kit
--------------------------------

``make release-check`` on a clean clone of commit 4ad01b3 passed in 45 min 7 s on six cores (``taskset -c 2-7``), beside a two-core CI run. It wrote no kit file. Every gpiov2 pad-corner misses its timing bound (section "Correlation results of the gpiov2 pads") and stands in ``signoff/pending``, so both settings are left out whole, and so is every IHP pad. ``build/report/sky130/`` holds the report, the method tables of both settings and every case, the histograms and the overlays. ``signoff run signoff/sg13g2_io.toml`` gave ``SIGNOFF PASS`` (26 of 26 rows, 3 of 3 faults in 91 s), and ``signoff run signoff/sky130_gpiov2.toml`` gave ``SIGNOFF PASS`` (12 of 12 rows, every corner). The release check of commit 9727d45 before the gpiov2 cases had passed in 8 min 56 s on eight cores and written ``build/ibis/sky130_gpiov2.ibs`` with both settings in every column.


Sign-off benches
================

``signoff/sg13g2_io.toml`` configures the sign-off command. It includes the locked limits file and reads the cells from ``build/netlists/{cell}.spice``, which ``make signoff`` prepares before ``signoff run``. ``models.no_liberty`` is set, because the [[spec]] rows judge IBIS models and no Liberty view is written.

=======  =============================================================  ================  =======
Bench    Command                                                        Corners           Minutes
=======  =============================================================  ================  =======
tdr_cal  ``make -s -j1 tdr-cal``                                        none              5
out4     ``make -s -j1 bench PAD=out4 CORNER=$SIGNOFF_CORNER ...``      typ, slow, fast   20
out16    ``make -s -j1 bench PAD=out16 CORNER=$SIGNOFF_CORNER ...``     typ, slow, fast   20
tri30    ``make -s -j1 bench PAD=tri30 CORNER=$SIGNOFF_CORNER ...``     typ, slow, fast   20
in       ``make -s -j1 bench PAD=in CORNER=$SIGNOFF_CORNER ...``        typ, slow, fast   20
=======  =============================================================  ================  =======

A pad bench passes the corner, header and netlist that the sign-off command hands it (``HEADER=$SIGNOFF_HEADER NETLIST=$SIGNOFF_NETLIST``), builds ``model.json``, ``candidate.ibs`` and ``playback.json`` in ``build/ihp-sg13g2/PAD/CORNER/`` and nowhere else, and prints its figures as ``name = value``. A driver bench prints ``sink_ma``, ``source_ma``, ``endpoint_pct``, ``ccomp_ff``, the three AC figures, ``replay_pct``, ``twin_vdiff_pct`` and ``twin_cross_ratio``. The input bench prints ``ccomp_ff``, the three AC figures, ``twin_vdiff_pct`` and ``twin_cross_ratio``. Every IHP bench also builds its reference runs and ``correlation.json`` and prints the five correlation figures (section "Correlation"). No row judges them, because every IHP pad-corner is left out, and the merge judges them by the class bounds instead. The calibration bench prints ``worst_error_pct`` in the folder the sign-off command gives it, because the command may start it once per corner side by side. The locked limits hold all 25 rows, and ``signoff/sg13g2_io.toml`` adds none of its own.

=====================================  ================  ===================  ==========
Figure                                 Corners           Bound                Rows
=====================================  ================  ===================  ==========
tdr_cal.worst_error_pct                none              at most 2 %          locked
out4.sink_ma, out4.source_ma           typ               3.8 mA to 4.2 mA     locked
tri30.sink_ma, tri30.source_ma         typ               28.5 mA to 31.5 mA   locked
out16.sink_ma, out16.source_ma         typ               15.2 mA to 16.8 mA   locked
PAD.endpoint_pct                       all               at most 1 %          locked, every driver
PAD.replay_pct                         all               at most 1 %          locked, every driver
PAD.twin_vdiff_pct                     all               at most 1 %          locked, every pad
PAD.twin_cross_ratio                   all               at most 1            locked, every pad
PAD.ccomp_ac_error_pct                 all               at most 2 %          locked, every pad
=====================================  ================  ===================  ==========

``ccomp_ff`` and the AC values at 100 MHz and 1 GHz are printed with no row, because the kit documents no capacitance for the output pads and its Liberty value of the input pad holds more than the schematic netlist does (section "Input pad against the kit's Liberty").

``signoff/sky130_gpiov2.toml`` configures the second sign-off run in the same way, for every corner. CI runs ``signoff/sky130_gpiov2_ci.toml`` instead, which includes the locked ``signoff/sky130_gpiov2_ci.limits.toml`` (the typ corner and the rows of the whole specification) and has the same benches with ``SAMPLE=ci`` on every command, so a bench never builds a pad-corner outside CI's sample. Both read the cell ``sky130_fd_io__top_gpiov2`` from ``build/netlists/``. The two setting benches pass the sign-off corner, header and netlist, and build only in their own folder and in their corner's shared folder (section "Shared folder"). Whichever bench reaches a corner's shared folder first builds it under the lock, and the other waits and then reads it. The calibration bench runs the TDR method with this kit's lines, integration and TDR settings.

=========  ===============================================================  ================  =======
Bench      Command                                                          Corners           Minutes
=========  ===============================================================  ================  =======
tdr_cal    ``make -s -j1 tdr-cal KIT=sky130``                               none              5
gpio_fast  ``make -s -j1 bench PAD=gpio_fast CORNER=$SIGNOFF_CORNER ...``   typ, slow, fast   60
gpio_slow  ``make -s -j1 bench PAD=gpio_slow CORNER=$SIGNOFF_CORNER ...``   typ, slow, fast   60
=========  ===============================================================  ================  =======

Each setting bench prints the driver figures of an IHP driver bench. The rows bound, for both settings at every corner, ``endpoint_pct``, ``replay_pct`` and ``twin_vdiff_pct`` to at most 1 % of VDDIO, ``twin_cross_ratio`` to at most 1 and ``ccomp_ac_error_pct`` to at most 2 %, and ``tdr_cal.worst_error_pct`` to at most 2 %. The replay rows are our own, in ``signoff/sky130_gpiov2_rows.toml``, which both configurations include, and the others are locked. ``sink_ma`` and ``source_ma`` are printed with no row. The kit on this machine gives Liberty timing for gpiov2 (``libs.ref/sky130_fd_io/lib``) but no drive current in any document we found, so there is no documented strength to hold them to and no row is proposed.


Results
=======

The figures below come from ``make ibis`` on the 8-core development machine, at full step (V-t maximum step 5 ps, TDR time step 1 ps, gmin 1e-8), at the commit that added out16 and the input pad, and are read from ``build/ihp-sg13g2/PAD/CORNER/model.json``, except where a section names another run. The batched decks that came with the second kit leave them as they were: run again at commit 997b5ee, tri30 and out4 at typ gave the same fine tables to within 4.3e-16 A, and the same drive, C_comp and end points.

Pads and corners
----------------

=====  ======  =========  ===========  ============  ======  ======  ======  ======  ======  ===========
Pad    Corner  sink (mA)  source (mA)  end point     C_comp  dt_r    dt_f    I-V     passes  rows
                                       (% VDDIO)     (fF)    (ps)    (ps)    points          PD/PU/GC/PC
=====  ======  =========  ===========  ============  ======  ======  ======  ======  ======  ===========
out4   typ     4.002      3.996        0.0063        105.8   152.5   151.4   226     4       77/60/24/24
out4   slow    2.366      2.360        0.0032        110.3   233.0   229.8   225     4       74/64/25/22
out4   fast    6.066      6.270        0.0105        100.8   113.9   110.9   221     4       76/60/22/28
out16  typ     16.008     15.984       0.0249        154.5   446.1   529.3   230     4       78/61/24/24
out16  slow    9.465      9.441        0.0055        161.8   650.2   722.2   228     4       74/65/27/22
out16  fast    24.262     25.080       0.0223        147.3   348.6   408.3   225     4       76/61/23/28
tri30  typ     30.015     29.969       0.0131        211.3   804.5   951.3   230     4       78/61/24/24
tri30  slow    17.747     17.703       0.0139        221.9   1170.9  1376.5  228     4       74/65/27/22
tri30  fast    45.490     47.025       0.0120        201.5   608.9   705.1   225     4       76/61/23/28
in     typ     none       none         none          105.9   none    none    141     3       GC 20, PC 20
in     slow    none       none         none          109.3   none    none    145     3       GC 23, PC 22
in     fast    none       none         none          101.9   none    none    142     4       GC 21, PC 19
=====  ======  =========  ===========  ============  ======  ======  ======  ======  ======  ===========

The end point is the worst of the four waveforms. dt_r and dt_f are the 20 % to 80 % times of [Ramp]. C_comp is from ``make release-check`` on a clean clone of commit 34dfa49, where the TDR lines' breakpoint control (section "Transient settings") moved it by at most 0.4 fF (tri30 at fast, 0.2 %), and every other column gave the same figures. The rows are those of the reduced pulldown, pullup, GND_clamp and POWER_clamp tables, and every table meets 0.05 % of its full scale. At typ every driver lies within 5 % of its documented drive strength (4.0 mA, 16.0 mA and 30.0 mA), and every end point lies within 0.03 % of VDDIO against the bound of 1 %. Every waveform settled in its first 10 ns run (``stop`` in ``vt.json``). out16 and tri30 have the same point and row counts at every corner, because their final stages are scaled copies of each other (8 and 15 fingers) and their tables differ by a factor and not in shape.

gpiov2 pads and corners
-----------------------

The gpiov2 figures come from ``make release-check`` on a clean clone of commit 34dfa49 (section "Costs"), read from ``build/sky130/PAD/CORNER/model.json`` and ``playback.json``. The development tree's whole run of the same code gave the same figures. C_comp and the AC value are those of the shared folder, so both settings carry the same ones.

=========  ======  =========  ===========  =============  ===========  ===============  =========  =========  ==========  ==========  ========  ==========
Pad        Corner  sink (mA)  source (mA)  end point (%)  C_comp (fF)  AC 100 MHz (fF)  dt_r (ps)  dt_f (ps)  I-V points  replay (%)  twin (%)  twin cross
=========  ======  =========  ===========  =============  ===========  ===============  =========  =========  ==========  ==========  ========  ==========
gpio_fast  typ     76.28      36.59        0.229          580.3        578.7            1786       5571       231         0.155       0.0020    0.00003
gpio_fast  slow    52.75      25.46        0.653          572.9        570.7            1989       10627      258         0.079       0.0008    0.00011
gpio_fast  fast    102.82     51.57        0.172          588.7        587.8            5189       3401       234         0.239       0.0024    0.00028
gpio_slow  typ     76.28      36.59        0.048          580.3        578.7            39957      45834      231         0.268       0.0035    0.00025
gpio_slow  slow    52.75      25.46        0.015          572.9        570.7            69551      78250      258         0.219       0.0016    0.00012
gpio_slow  fast    102.82     51.57        0.185          588.7        587.8            22591      26687      234         0.263       0.0054    0.00027
=========  ======  =========  ===========  =============  ===========  ===============  =========  =========  ==========  ==========  ========  ==========

The end point is the worst of the four waveforms, and replay, twin and twin cross are ``replay_pct``, ``twin_vdiff_pct`` and ``twin_cross_ratio``. SLOW changes only the edges, so both settings have the same drive and the same I-V tables (section "Shared folder"), and C_comp is the shared folder's, so it is the same too. The AC value at 100 MHz lies within 0.39 % of C_comp by TDR at every corner. [Ramp] is taken from the 20 % and 80 % points of the final swing, and the slow creep after the edge puts the 80 % point late, most of all at fast and with the slew control on.

Every pad-corner meets every row, so both models are delivered in ``build/ibis/sky130_gpiov2.ibs``. With the V-t runs at the old 50 ps step and default trtol, three pad-corners missed the replay bound of 1 % of VDDIO in the CI run of commit 16db9d0: gpio_fast at typ (1.754 %) and at fast (1.283 %), and gpio_slow at fast (2.494 %), each on the fixture rising into 50 Ω to VDDIO. At the studied settings they replay within 0.155 %, 0.239 % and 0.263 %. The switching coefficients are solved from the same waveforms, and the edges of the 50 ps runs moved by up to 1.36 % of VDDIO in their first nanosecond when the step was halved (gpio_fast at typ, against the CI run of commit d1f3726), which the replay carried. No change was made to the solver.

Refinement
----------

Before the refinement was repaired, every sweep had the points of the start grid: 113 at typ, 115 at slow and 109 at fast, at every pad, in one pass. For out16 and the input pad that figure comes from applying the earlier rule (split where the estimate passes 1 % of the pad current's full scale) to their first-pass sweeps of the run above, where it split nothing. After the repair the drivers take 221 to 230 points in four passes and the input pad 141 to 145 points in three or four passes (table above). No sweep reached the limit of 400 points.

Fine-grid check
---------------

``extract finegrid`` sweeps a pad-corner once more on a uniform 12.5 mV grid and compares with it the written tables, the refined sweep and the tables of the 100 mV start grid alone, each as its worst difference in % of the 12.5 mV table's full scale. tri30 at typ is the pad-corner on which the refinement's margin was chosen. out16 at fast and the input pad at slow were run afterwards, with nothing changed. The commands were ``.venv/bin/python -m curvewatch.extract finegrid --kit ihp-sg13g2 --pad PAD --corner CORNER --out build/ihp-sg13g2/PAD/CORNER``.

==========  ===========  ========================  ========================  ========================
Pad-corner  Table        written                   refined sweep             100 mV start grid
==========  ===========  ========================  ========================  ========================
tri30/typ   pulldown     0.050 % at -1.225 V       0.012 % at 6.45 V         0.728 % at 6.15 V
tri30/typ   pullup       0.048 % at 7.025 V        0.011 % at -1.35 V        0.041 % at -0.75 V
tri30/typ   GND_clamp    0.045 % at -1.775 V       0.009 % at -0.8375 V      0.133 % at -0.85 V
tri30/typ   POWER_clamp  0.045 % at -0.525 V       0.012 % at -0.8375 V      0.165 % at -0.85 V
out16/fast  pulldown     0.047 % at -2.35 V        0.012 % at 6.25 V         1.019 % at 5.9375 V
out16/fast  pullup       0.047 % at 7.025 V        0.012 % at -1.35 V        0.040 % at -0.85 V
out16/fast  GND_clamp    0.044 % at -1.675 V       0.010 % at -0.9125 V      0.114 % at -0.95 V
out16/fast  POWER_clamp  0.044 % at -3 V           0.012 % at -0.9125 V      0.146 % at -0.95 V
in/slow     GND_clamp    0.045 % at -0.8 V         0.010 % at -1.15 V        0.109 % at -0.55 V
in/slow     POWER_clamp  0.037 % at -0.85 V        0.011 % at -0.825 V       0.113 % at -0.55 V
==========  ===========  ========================  ========================  ========================

The written tables stand within 0.050 % of the 12.5 mV sweep (tri30's pulldown at 0.0498 %), which is the tolerance they are reduced to. Two things had to change for that. A first repair split at half the tolerance and left the written pulldown of tri30 at 0.072 %, and with ngspice's default ``reltol`` of 1e-3 two sweeps of the same pad differed by up to 0.07 % at the same voltage, so the I-V deck now sets ``reltol=1e-6``. The start grid alone misses by up to 1.02 % (out16's pulldown near 5.9 V, where the drain junction of the off transistor breaks down).

High-impedance current at VDDIO/2
---------------------------------

Every column of every model in ``build/ibis/sg13g2_io.ibs`` gives exactly 0 A of high-impedance pad current at its own VDDIO/2, and so does the fine sweep, because VDDIO/2 of every corner is a row of every table and each clamp is referred to its own value there. The merge prints the largest value. ngspice gives the pad itself the small currents below, which no IBIS table carries, because they flow from rail to rail and never pass the clamp split (read from ``iv.json``, the high-impedance sweep at VDDIO/2).

=====  =========  =========  =========
Pad    typ        slow       fast
=====  =========  =========  =========
out4   0.240 nA   1.467 nA   0.026 nA
out16  0.239 nA   0.655 nA   0.026 nA
tri30  0.237 nA   -0.292 nA  0.026 nA
in     0.338 nA   2.584 nA   0.015 nA
=====  =========  =========  =========

C_comp by AC analysis
---------------------

From the ``ac.json`` of every pad-corner of the same run. The difference is that of the 100 MHz value from C_comp by TDR.

=====  ======  ===========  ================  ==============  ==========
Pad    Corner  TDR (fF)     AC 100 MHz (fF)   AC 1 GHz (fF)   difference
=====  ======  ===========  ================  ==============  ==========
out4   typ     105.9        105.4             75.1            0.47 %
out4   slow    110.4        109.8             76.7            0.52 %
out4   fast    100.9        100.5             73.4            0.42 %
out16  typ     154.6        154.1             123.8           0.37 %
out16  slow    162.0        161.3             128.2           0.42 %
out16  fast    147.4        146.9             119.8           0.33 %
tri30  typ     211.5        210.7             176.2           0.41 %
tri30  slow    222.1        220.9             182.9           0.57 %
tri30  fast    201.9        201.0             170.4           0.40 %
in     typ     105.9        105.3             73.7            0.60 %
in     slow    109.3        108.6             74.0            0.66 %
in     fast    101.9        101.3             73.1            0.55 %
=====  ======  ===========  ================  ==============  ==========

Die networks
------------

From ``make candidates ibis report`` at commit 24ab0ef on the development machine, printed by ``python -m curvewatch.network build/ihp-sg13g2`` and ``python -m curvewatch.network build/sky130``. The branches are given as R · C in order of time constant, and the fit error is the worst relative admittance error from 100 MHz to 30 GHz with its frequency.

=====  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============
Pad    Corner  Order  Direct (fF)  Branches                                            Fit error, worst    Total (fF)  TDR (fF)  Total vs TDR
=====  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============
in     typ     2      1.1          811 Ω · 13.0 fF, 1235 Ω · 91.0 fF                   2.40 % at 28.2 GHz  105.1       105.9     0.71 %
in     slow    2      1.0          866 Ω · 12.6 fF, 1232 Ω · 94.9 fF                   2.29 % at 28.2 GHz  108.5       109.3     0.77 %
in     fast    2      1.1          749 Ω · 13.5 fF, 1239 Ω · 86.6 fF                   2.29 % at 28.2 GHz  101.2       101.9     0.67 %
out16  typ     2      49.8         181 Ω · 16.6 fF, 1284 Ω · 87.5 fF                   1.36 % at 28.2 GHz  153.9       154.5     0.36 %
out16  slow    2      49.4         139 Ω · 20.8 fF, 1287 Ω · 91.0 fF                   1.36 % at 28.2 GHz  161.2       161.8     0.40 %
out16  fast    2      50.1         241 Ω · 13.3 fF, 1284 Ω · 83.3 fF                   1.37 % at 28.2 GHz  146.8       147.3     0.32 %
out4   typ     3      9.8          233 Ω · 6.6 fF, 4026 Ω · 12.9 fF, 1644 Ω · 76.6 fF  0.22 % at 28.2 GHz  105.8       105.8     0.04 %
out4   slow    3      9.7          216 Ω · 7.6 fF, 4132 Ω · 12.7 fF, 1628 Ω · 80.4 fF  0.25 % at 28.2 GHz  110.4       110.3     0.02 %
out4   fast    3      9.9          251 Ω · 5.7 fF, 3856 Ω · 13.3 fF, 1673 Ω · 72.1 fF  0.22 % at 0.1 GHz   100.9       100.8     0.06 %
tri30  typ     2      64.5         48 Ω · 50.3 fF, 1202 Ω · 95.2 fF                    1.08 % at 28.2 GHz  210.0       211.3     0.64 %
tri30  slow    2      63.0         41 Ω · 59.2 fF, 1242 Ω · 97.9 fF                    1.03 % at 28.2 GHz  220.0       221.9     0.88 %
tri30  fast    2      66.7         60 Ω · 42.4 fF, 1175 Ω · 91.5 fF                    1.19 % at 28.2 GHz  200.5       201.5     0.49 %
=====  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============

=========  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============
Pad        Corner  Order  Direct (fF)  Branches                                            Fit error, worst    Total (fF)  TDR (fF)  Total vs TDR
=========  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============
gpio_fast  typ     3      163.8        32 Ω · 91.2 fF, 275 Ω · 101.8 fF, 427 Ω · 222.2 fF  0.35 % at 28.2 GHz  579.0       580.3     0.22 %
gpio_fast  slow    3      160.1        36 Ω · 92.6 fF, 330 Ω · 109.5 fF, 625 Ω · 209.3 fF  0.48 % at 28.2 GHz  571.5       572.9     0.25 %
gpio_fast  fast    2      206.2        79 Ω · 93.2 fF, 213 Ω · 286.8 fF                    2.71 % at 28.2 GHz  586.2       588.7     0.42 %
gpio_slow  typ     3      163.8        32 Ω · 91.2 fF, 275 Ω · 101.8 fF, 427 Ω · 222.2 fF  0.35 % at 28.2 GHz  579.0       580.3     0.22 %
gpio_slow  slow    3      160.1        36 Ω · 92.6 fF, 330 Ω · 109.5 fF, 625 Ω · 209.3 fF  0.48 % at 28.2 GHz  571.5       572.9     0.25 %
gpio_slow  fast    2      206.2        79 Ω · 93.2 fF, 213 Ω · 286.8 fF                    2.71 % at 28.2 GHz  586.2       588.7     0.42 %
=========  ======  =====  ===========  ==================================================  ==================  ==========  ========  ============

Every pad-corner fits within 3 %, and every total is within 0.9 % of its TDR C_comp. out4 needs three branches, and the other IHP pads two. The slow branch of every IHP pad is the antenna and ESD diodes' junction capacitance, 72 fF to 98 fF behind 1.18 kΩ to 1.67 kΩ, and what the direct part holds varies with the pad's own devices: 1 fF for the input pad, 10 fF for out4, 50 fF for out16 and 63 fF to 67 fF for tri30. The two gpiov2 settings share their AC run, so their networks are the same. The AC runs took 0.1 s to 0.4 s each for IHP and 2.5 s to 3.9 s for gpiov2, as before the wider sweep, and a fit takes about 0.2 s of CPU.

TDR calibration
---------------

From ``make -s tdr-cal`` and ``make -s tdr-cal KIT=sky130`` at commit 24ab0ef, which are also the sign-off benches ``tdr_cal`` of the two kits (10 ps edge, each kit's TDR settings of section "Transient settings").

========  ====================  ====================
Nominal   IHP SG13G2            sky130
========  ====================  ====================
0.1 pF    0.099792 pF, 0.21 %   0.10001 pF, 0.006 %
1 pF      0.99975 pF, 0.025 %   1.0002 pF, 0.019 %
10 pF     9.9997 pF, 0.003 %    10.000 pF, 0.002 %
========  ====================  ====================

The worst error is 0.21 % against the limit of 2 %. The same benches fit the known die network (10 fF direct, 1 kΩ in series with 100 fF) from its AC run and get one branch back, with every element within 1.5e-13 % in both kits. The deck holds linear elements alone, so ngspice's admittance is exact and the figure checks the fit's arithmetic and the deck's sign and units.

Step halving
------------

Design review R1 asks for runs at the reference step and at half of it. For the extraction decks the half-step run is ``make BUILD=build/half STEP_SCALE=0.5 models``. The run below was made at the steps of the time (V-t 5 ps and TDR 1 ps at ngspice's default trtol, halved to 2.5 ps and 0.5 ps), and the full-step run is the one under "Pads and corners" of that time. The present steps come from the transient settings study, which holds every candidate to a quarter-step run. Every deck kind of every pad completed at typ, slow and fast at both steps. The I-V and AC decks have no time step, so they ran unchanged and gave the same currents.

+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| Pad   | Corner | End point (%)   | C_comp (fF)     | dt_r (ps)       | dt_f (ps)       |
|       |        +--------+--------+--------+--------+--------+--------+--------+--------+
|       |        | full   | half   | full   | half   | full   | half   | full   | half   |
+=======+========+========+========+========+========+========+========+========+========+
| out4  | typ    | 0.0063 | 0.0063 | 105.87 | 105.87 | 152.5  | 152.4  | 151.4  | 151.4  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| out4  | slow   | 0.0032 | 0.0032 | 110.40 | 110.42 | 233.0  | 233.0  | 229.8  | 229.8  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| out4  | fast   | 0.0105 | 0.0105 | 100.91 | 100.92 | 113.9  | 113.9  | 110.9  | 110.9  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| out16 | typ    | 0.0249 | 0.0249 | 154.63 | 154.64 | 446.1  | 446.1  | 529.3  | 529.3  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| out16 | slow   | 0.0055 | 0.0055 | 161.97 | 162.00 | 650.2  | 650.2  | 722.2  | 722.2  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| out16 | fast   | 0.0223 | 0.0223 | 147.43 | 147.43 | 348.6  | 348.7  | 408.3  | 408.3  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| tri30 | typ    | 0.0131 | 0.0131 | 211.53 | 211.53 | 804.5  | 804.5  | 951.3  | 951.3  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| tri30 | slow   | 0.0139 | 0.0139 | 222.14 | 222.13 | 1170.9 | 1170.9 | 1376.5 | 1376.6 |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| tri30 | fast   | 0.0120 | 0.0120 | 201.86 | 201.73 | 608.9  | 608.9  | 705.1  | 705.2  |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| in    | typ    | none   | none   | 105.90 | 105.90 | none   | none   | none   | none   |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| in    | slow   | none   | none   | 109.32 | 109.33 | none   | none   | none   | none   |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| in    | fast   | none   | none   | 101.89 | 101.89 | none   | none   | none   | none   |
+-------+--------+--------+--------+--------+--------+--------+--------+--------+--------+

The end points do not move in the digits shown, and C_comp moves by at most 0.13 fF (0.06 %, tri30 at fast). No [Ramp] time moves by more than 0.1 ps. A first run of this comparison took [Ramp] from the resampled waveforms, whose tolerance of 0.02 % of VDDIO is about 0.5 % of out4's 0.12 V swing into 50 Ω, and the falling edge of out4 at slow then moved from 234.5 ps to 230.6 ps between the two steps. [Ramp] is now measured on the waveforms as simulated, and the resampling also keeps 0.1 % of each waveform's own swing. The specification sets no bound on these moves yet. The reference runs of every IHP pad, load case and corner finish at their step of 23 ps, and their half-step confirmation is the step study (section "Correlation", "Reference step study").

The first half-step run aborted at the last point of every TDR run, at every pad and corner, with "Timestep too small" (6.25e-25 s). The stop time of that deck was a whole number of 0.5 ps steps. Every stop time, V-t and TDR, is now placed a quarter of a step past its nominal value, and then every run completed.

Run costs
---------

The costs per run type come from a serial run on one core, ``make -j1 BUILD=build/cost netlists build/cost/ihp-sg13g2/PAD/typ/model.json`` for the four pads in one command, which took 1 min 42 s of wall time, and are read from its ``runtime.tsv`` files by ``.venv/bin/python -m curvewatch.extract costs --out build/cost/ihp-sg13g2``.

=========  =============  ========  ===========  ===========  ==========  ==================
Job        I-V point (s)  I-V runs  V-t run (s)  TDR run (s)  AC run (s)  ngspice in all (s)
=========  =============  ========  ===========  ===========  ==========  ==================
out4/typ   0.0080         12        1.60         1.99         0.37        14.2
out16/typ  0.0078         12        2.64         4.98         0.44        21.4
tri30/typ  0.0137         12        3.83         13.31        0.37        38.4
in/typ     0.0080         3         none         1.59         0.36        3.1
=========  =============  ========  ===========  ===========  ==========  ==================

A driver's I-V step is four passes of three states, each pass one ngspice process whose parsing and operating point cost about 0.5 s, so the cost per point is about twice what it was with one pass of the start grid (0.0030 s for out4 and 0.0059 s for tri30), and ``reltol=1e-6`` adds to it. The four jobs took 77 s of ngspice and 102 s in all, the rest being Python and the merge of each step's results. Taking the typ costs for every corner, the four pads at three corners need about 3 × 102 s, or 5.1 minutes on one core, against the budget of 10 minutes for all IHP pads on one core. The reference runs came later and cost more than the extraction (section "Correlation", "Reference costs"). In ``signoff/sg13g2_io.toml`` each pad bench is given 20 minutes and the calibration bench 5 minutes.

Incremental runs
----------------

Make tracks the netlists and headers by content. After a full ``make ibis``, a second ``make ibis`` with nothing changed ran no extraction, playback or merge step and took 1.2 s of wall time on 8 cores, most of it the twelve staging steps that compare the netlist and header texts. The budget for a run with nothing changed is 5 s.

Main job on a clean clone
-------------------------

``make`` on a clean clone, with an empty HOME, on the 8-core development machine, writes the kit file from nothing, the virtual environment included. Before its jobs ran side by side (commit 8136929, two pads), it took 5 min 58 s, one job at a time, while other jobs ran on the machine. With four pads and one job per core it took 2 min 12 s, of which about 45 s is the virtual environment.

Sign-off run
------------

``signoff run signoff/sg13g2_io.toml`` gave ``SIGNOFF PASS`` with 25 of 25 rows (13 locked and 12 of our own, every pad at every corner) after out16 and the input pad were added, in 71 s for the spec group on 8 cores with the pad folders already built by ``make ibis``. That statement held for typ and fast only. Until commit 997b5ee the header that ``make`` wrote for slow said ``vddio=3`` where the sign-off command writes ``vddio=3.0``, so every slow bench restaged its header and rebuilt its folder. The header now writes each number as the kit table types it, which is how the sign-off command writes the locked file's values. The sky130 headers of all three corners were compared once with the output of the sign-off command's own header function and were equal in text, and ``tests/test_sky130_checks.py`` holds the form of their last lines.

With the second kit, ``bash .ci/run`` on a clean clone of commit 16db9d0, with an empty HOME, on 8 cores, took 91 min 17 s and failed in ``make ibis``. Two pad-corners missed the replay bound without a row in the pending list (gpio_fast and gpio_slow at fast), which the merge refuses by name. With their rows added and the merge taught to write no sky130 file when every pad misses at a listed corner (commit cd061bf), ``bash .ci/run`` in the same clone, its tree already built, passed in 3 min 35 s. It ran 566 unit tests in 49 s, merged both kits, and gave ``SIGNOFF PASS`` for both configurations: 25 of 25 rows for sg13g2_io and 11 of 11 for sky130_gpiov2. The candidates and playbacks were rebuilt there, because the IBIS code had changed, and nothing was extracted again. A second ``make ibis`` in that tree took 2.4 s, because the sky130 merge runs on every call when it writes no file.

Before the second kit, ``bash .ci/run`` on a clean clone of commit d01ac9d, with an empty HOME, passed in 2 min 16 s on 8 cores (427 unit tests in 49 s, the sign-off run with 25 of 25 rows in 82 s) and in 5 min 18 s restricted to two cores by ``taskset -c 0,1`` (unit tests in 83 s, sign-off in 265 s). The rest is the set-up of the virtual environment. The CI budget is 45 minutes on 2 cores.
