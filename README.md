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

The two gpiov2 models are the strong push-pull drive mode with the slew control off and on, as two models of one component. They share one high-impedance sweep, TDR run and AC run per corner, because SLOW acts only on the enabled driver.

Every candidate model is played back from its written text by our own solver, which is checked against the same circuit in ngspice. The input thresholds of `in` are the LVTTL levels (Vinl = 0.8 V, Vinh = 2.0 V), assumed and not extracted, and the file's [Notes] say so. The method, its decks and the measured figures are in doc/method.rst. The design review findings and where each is covered are in doc/design_review.rst.

## Set-up

The machine needs ngspice, GNU make, Python 3.11 or newer, the IHP SG13G2 and sky130A kits under `$PDK_ROOT`, and the sign-off command `signoff`, which is a tool the project needs and does not ship. Two commands cover everything:

```
make
make test
```

`make` creates the virtual environment in `.venv`, prepares the netlists, characterises every pad at every corner and writes `build/ibis/sg13g2_io.ibs` and `build/ibis/sky130_gpiov2.ibs`, less every pad-corner that `signoff/pending` lists as left out with its measured error. At present each gpiov2 setting has such a corner (the fixture replay misses its bound), and a model needs all three columns, so the sky130 file is not written and `make` says so. It runs its jobs side by side on every core unless the command line gives its own `-j`, and prints one line per finished pad-corner with its drive, end point, C_comp and I-V point count (`V=1` shows the commands as well). The IHP pads take a few minutes of one core. The gpiov2 cell takes far longer, and its measured costs are in doc/method.rst.

`make test` runs the unit tests, checks the pending list, builds both kit files and runs the sign-off command on both configurations, `signoff/sg13g2_io.toml` and `signoff/sky130_gpiov2.toml`. It fails when either sign-off run fails. `signoff` is a tool the project needs, and only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every part of the design not built or not met yet, with its reason. Because `SIGNOFF OPEN` exits 0, `make test` also fails when `signoff/pending` holds a row other than a plan (`plan:`), a pad-corner left out of the kit file (`left_out:KIT:PAD/CORNER`, with its measured error) or a fault of the sign-off command itself (reason starting with `tool:`).

## Build outputs

| Path | Holds |
|---|---|
| build/netlists/CELL.spice | prepared netlist with the kit fixes listed in its header |
| build/netlists/CELL_gateoff.spice | gate-off fixture of an output-only pad, for reading (each job writes its own from the netlist it is given) |
| build/KIT/PAD/CORNER/ | decks, logs and raw files of one pad at one corner, model.json, candidate.ibs and playback.json (fixture replay and the solver against its ngspice twin) |
| build/sky130/gpiov2_common/CORNER/ | the high-impedance sweep, TDR run and AC run that gpio_fast and gpio_slow share, built under the lock file `CORNER.lock` beside it |
| build/ibis/sg13g2_io.ibs, build/ibis/sky130_gpiov2.ibs | the delivered kit files, typ, min and max columns |
| build/signoff/NAME/ | the sign-off command's report and logs |

Single steps can be made on their own, for example `make build/ihp-sg13g2/tri30/slow/model.json`, `make build/sky130/gpio_slow/fast/model.json` or `make ibis`. Make tracks netlists and corner headers by content, so a run with nothing changed rebuilds nothing.
