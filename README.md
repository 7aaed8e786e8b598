# curvewatch

curvewatch extracts IBIS models from the transistor-level netlists of I/O pads and checks them the way a board team checks a vendor model. Every table, waveform and capacitance in a model comes from our own ngspice runs of the kit netlist, at each corner of the kit. There are two kits, each with its own kit file.

| Model | Kit file | Cell | IBIS Model_type | High impedance by |
|---|---|---|---|---|
| out4 | sg13g2_io.ibs | sg13g2_IOPadOut4mA | Output | gate-off fixture |
| out16 | sg13g2_io.ibs | sg13g2_IOPadOut16mA | Output | gate-off fixture |
| tri30 | sg13g2_io.ibs | sg13g2_IOPadTriOut30mA | 3-state | c2p_en low |
| in | sg13g2_io.ibs | sg13g2_IOPadIn | Input | always (no driver) |
| gpio_fast | sky130_gpiov2.ibs | sky130_fd_io__top_gpiov2, DM = 110, SLOW = 0 | 3-state | OE_N high |
| gpio_slow | sky130_gpiov2.ibs | sky130_fd_io__top_gpiov2, DM = 110, SLOW = 1 | 3-state | OE_N high |

The two gpiov2 models are the strong push-pull drive mode with the slew control off and on, as two models of one component. They share one high-impedance sweep, one set of driving sweeps, one TDR run and one AC run per corner, because SLOW acts only on the pre-driver's slew, and the setting check at every corner finds gpio_slow's sweeps within 2.5e-6 of the reduction tolerance of gpio_fast's.

Every candidate model is played back from its written text by our own solver, which is checked against the same circuit in ngspice. The models are then correlated the way the product-board method does it ("IBIS Correlation Method Based on Product Board Measurement"). Each one is played back on load cases that no extraction deck uses, and its indexes (DC levels, over- and downshoot, valid pulses, edge times, edge monotony and Vmeas delay) are compared with those of the transistor-level ngspice waveform of the same pad on the same load, which stands where the method puts the scope trace. The gpiov2 settings have cases of their own, scaled to their edges, and share the clamp case's reference, in which the driver is off. The input thresholds of `in` are the LVTTL levels (Vinl = 0.8 V, Vinh = 2.0 V), assumed and not extracted, and the file's [Notes] say so. They are not the pad's levels. Its input stage runs from the core supply and switches below 0.8 V, so a low between its switching point and Vinl is read as high. The sky130 kit has no input pad, and we do not model the gpiov2 cell's input path as a receiver, so its valid-pulse indexes take the same assumed levels. The method, its decks and the measured figures are in doc/method.rst, and the correlation tables in doc/results.rst. The design review findings and where each is covered are in doc/design_review.rst.

## Set-up

The machine needs ngspice, GNU make, Python 3.11 or newer, the IHP SG13G2 and sky130A kits under `$PDK_ROOT`, and the sign-off command `signoff`, which is a tool the project needs and does not ship. Two commands cover everything, and a release needs a third:

```
make
make test
make release-check
```

`make` creates the virtual environment in `.venv`, prepares the netlists, characterises every pad at every corner, runs the reference runs and the correlation of the IHP pads, writes `build/ibis/sg13g2_io.ibs` and `build/ibis/sky130_gpiov2.ibs`, and writes the correlation report. A pad-corner that `signoff/pending` lists as left out, with its measured error, is not delivered. Where that corner fills a min or max column, the column is written as NA and the rest of the pad is delivered, as long as every keyword the column needs may read NA, and [Notes] names the NA column with its corner and row. A pad whose typ column is listed is left out whole, and so is a driver with a listed corner, because its [Ramp] and waveform tables would need NA and we could not read their NA rule in the IBIS specification. The merge's last line says, per kit, which pads the file holds, which columns are NA and which pads are left out, each with its reason.

| Kit file | Holds at present |
|---|---|
| sky130_gpiov2.ibs | not written: both gpiov2 settings miss a correlation timing bound at every corner, so both pads are left out whole |
| sg13g2_io.ibs | not written: every IHP pad misses a correlation bound at typ, so every pad is left out whole |

Both gpiov2 settings miss the timing bound at every corner. gpio_fast's edges are about 12 % faster in playback than at transistor level (2.31 times the allowance at typ), and gpio_slow, whose output devices act in two stages, misses by 9 to 10 times (doc/method.rst, section "Correlation results of the gpiov2 pads"). The main IHP miss is the edge at the die where a source drives the pad, which is about 11 ps faster in playback than at transistor level. The cause is the series resistance in front of most of the pad's capacitance. A die network of a direct capacitance and series R-C branches is fitted to every pad-corner's AC admittance and kept in `model.json`, but we could not read a form for it in the IBIS specification, so the kit file still holds C_comp alone (doc/method.rst, section "Die capacitance network").

`make` runs its jobs side by side on every core unless the command line gives its own `-j`, and prints one line per finished pad-corner with its drive, end point, C_comp, die network and I-V point count (`V=1` shows the commands as well). In the whole run of `make release-check` on a clean clone of commit 9727d45, the IHP pads took 99 s of ngspice to extract and 1136 s for their 51 reference runs at the converged reference steps, which puts them above their budget of 10 minutes on one core, and the gpiov2 extraction took 925 s (15 core-minutes). The run took 9 minutes on eight cores, and its longest chain of jobs 6.3 minutes. The gpiov2 reference runs came later and cost more than its extraction: 6405 s for their 21 runs in the release check of commit 4ad01b3, on six cores shared with a CI run, which puts the gpiov2 pads at about 148 core-minutes against their budget of 60 (doc/method.rst, section "Reference runs of the gpiov2 pads"). Every transient takes its step, trtol and reltol from a study against finer runs, and the costs of every kind of run are in doc/method.rst. The gpiov2 reference runs are the exception: their settings come from trials on one case, and their step study at half the maximum step fails on the long, terminated and source-driven cases, by up to 0.62 of a bound, which changes no verdict.

CI runs `make test`, which takes the IHP kit whole and only a fixed sample of the sky130 kit: the typ corner with both drive settings, gpio_fast and gpio_slow, and of their correlation cases short_c and term of gpio_fast and short_c of gpio_slow. The sample's cases are listed under `[correlation.sample.ci]` in `config/loads.toml`, and a reference step asked for a case outside them stops with the case and the sample named. On two cores (`taskset -c 0,1`) a clean CI run of commit 34dfa49 took 26 minutes against its budget of 45, and one of commit c8d92f4 took 27 minutes, while `make release-check` of the same commit ran on the other six cores in 24 minutes. doc/method.rst gives CI's cost item by item. The sample is the make variable `SAMPLE`, and `SAMPLE=ci` is defined in `config/kits.toml`. `make test` runs the unit tests (`make unit`), the benches side by side in a clean tree (`make race`), the check of the pending list (`make pending-check`), then `make candidates` and `make ibis report` with `SAMPLE=ci`, and the sign-off command on `signoff/sg13g2_io.toml` and on the sample configuration `signoff/sky130_gpiov2_ci.toml`. It fails when either sign-off run fails.

Under the sample, the merge writes a trial file of the sampled sky130 pad-corners with the typ model in every column (`build/ibis/sky130_gpiov2_typ_trial.ibs`), reads it back with the kit file's checks, and judges those pad-corners and their rows in `signoff/pending`. It prints every listed row of the slow and fast corners as not judged, outside the sample, and writes no `build/ibis/sky130_gpiov2.ibs` (an older one is removed). The sky130 kit file, its column rules, its corner order and its stale rows at the other corners are therefore written and judged only by a whole run, which is `make release-check`. It runs `make candidates`, `make ibis` and `make report` on every pad and corner of both kits, then the sign-off command on both whole configurations, `signoff/sg13g2_io.toml` and `signoff/sky130_gpiov2.toml`, and fails when either fails. A release needs it to pass.

Every target takes `SAMPLE` alike, the sign-off benches too, so nothing outside the sample is built. `make signoff` runs the configurations of the current sample, and a bench asked for a pad or corner outside it stops at once with the pad, the corner and the sample named. Our own sign-off rows of the sky130 kit stand in `signoff/sky130_gpiov2_rows.toml`, which both configurations include, so the two cannot drift apart.

`signoff` is a tool the project needs, and only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every part of the design not built or not met yet, with its reason. Because `SIGNOFF OPEN` exits 0, `make test` also fails when `signoff/pending` holds a row other than a plan (`plan:`), a pad-corner left out of the kit file (`left_out:KIT:PAD/CORNER`, with its measured error) or a fault of the sign-off command itself (reason starting with `tool:`).

## Build outputs

| Path | Holds |
|---|---|
| build/netlists/CELL.spice | prepared netlist with the kit fixes listed in its header |
| build/netlists/CELL_gateoff.spice | gate-off fixture of an output-only pad, for reading (each job writes its own from the netlist it is given) |
| build/KIT/PAD/CORNER/ | decks, logs and raw files of one pad at one corner, model.json, candidate.ibs, playback.json (fixture replay and the solver against its ngspice twin), ref_CASE.json of each correlation case with its run folder reference/CASE/, cases (the cases of the last run), reference.json and correlation.json |
| build/ihp-sg13g2/in/CORNER/ | the input pad, which the other IHP pads take as their receiver, built whole under the lock file `CORNER.lock` beside it, with candidate.key |
| build/sky130/gpiov2_common/CORNER/ | the high-impedance sweep, driving sweeps, TDR run and AC run that gpio_fast and gpio_slow share, and the reference of their clamp case (ref_clamp.json with its run folder reference/clamp/), each built under a lock file of its own beside the folder |
| build/ibis/sg13g2_io.ibs, build/ibis/sky130_gpiov2.ibs | the delivered kit files, typ, min and max columns, a listed min or max corner as NA where its keywords allow it |
| build/ibis/sg13g2_io_trial.ibs | the trial kit file with every IHP pad-corner, listed ones too, that the merge plays back first |
| build/ibis/KITFILE_without_PAD_CORNER.ibs | a delivered file written without the row of a listed pad-corner that passes the trial, played to tell whether the row is stale |
| build/ibis/sky130_gpiov2_typ_trial.ibs | under `SAMPLE=ci`, the trial file of the sampled pad-corners, the typ model in every column |
| build/ibis/NAME.merge.json | the merge record, which make tracks in place of a kit file that may not be written, with the sample it was made under |
| build/ibis/NAME.sample | the kit's sample at the last merge, so that a change of `SAMPLE` makes the merge again |
| build/report/KIT/ | report.md in the sections of the method's report (buffer, topology, files, waveforms, parameter comparison and the verdict of each pad-corner), PAD_CASE.md (the method's table of one pad and case), histograms.png, overlays/PAD_CASE_CORNER.png and its window around the worst arc, overlays.json, and the played kit files' figures as JSON |
| build/settings/KIT.json | the kit's own table of `config/kits.toml`, rewritten only when it changes, so that a setting of one kit reruns that kit's steps alone |
| build/study/ | the transient settings study and the DC option study, one folder a kit, kind of run and pad-corner |
| build/signoff/NAME/ | the sign-off command's report and logs |

The correlation has make targets of its own.

| Target | Does |
|---|---|
| `make references` | the reference runs of every pad-corner |
| `make correlation` | every candidate played back on its cases and compared with its references (correlation.json) |
| `make report` | report.md, the method tables, histograms.png and the waveform overlays of every pad, case and corner, after the merge |
| `make step-study` | every reference run again at half the step, each index move held to a fifth of its class bound (`KIT=sky130` for one kit) |
| `make race` | benches of several pads started side by side in a clean copy of the tree |
| `make corr-check PAD=out16 CORNER=typ FIGURE=corr_level_pct` | one correlation figure of one pad-corner against its class bound, as the planted faults use it |
| `make transient-study` | every candidate transient setting of each kit and kind of run against a run at a quarter of its step, and the choice (doc/method.rst, "Transient settings") |
| `make dc-study` | every gpiov2 state on the start grid with and without the kit's DC option |
| `make setting-check CORNER=slow` | gpio_slow swept on the shared grids at one corner and held to gpio_fast's shared sweeps |

Single steps can be made on their own, for example `make build/ihp-sg13g2/tri30/slow/model.json`, `make build/sky130/gpio_slow/fast/model.json` or `make ibis`. Make tracks netlists and corner headers by content, so a run with nothing changed rebuilds nothing.
