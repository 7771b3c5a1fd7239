# madpas

madpas sizes the analog back end of an audio DAC and proves the result on a real cell. A digital delta-sigma requantiser cuts each 16-bit audio word to 10 bits. The 10-bit words are held P times (P = 1, 2 or 3) and converted by one serial two-capacitor DAC cell, `madpas_dac2c`. The cell shares charge between two equal capacitors (C11 = C12, about 1.2 pF each), LSB first, in N + 1 bit clocks per word at 20 MHz.

A swap bit chooses which of the two capacitors is charged in each bit clock. Driven by a first-order or second-order schedule, it moves the mismatch error of the pair out of the signal band. The method is the one of "Mismatch-Shaped Pseudo-Passive Two-Capacitor DAC" (Steensgaard, Moon and Temes), sections 2.1 and 3.

The same cell, with the same ports, is drawn on two kits:

| Kit | Capacitors | Switches and logic |
|---|---|---|
| sky130 | cap_mim_m3_1 | nfet_01v8, pfet_01v8 |
| ihp-sg13g2 | cap_cmim | sg13_lv_nmos, sg13_lv_pmos |

Every size of a kit is kept in one parameter file, from which the xschem schematic and the Magic Tcl layout script are rendered. The layout is built from source on every run and no GDS is committed. The cell is then judged by `signoff`, which runs the kit's DRC and LVS, extracts parasitics, simulates our testbenches on the extracted netlist at the locked corners and holds each figure against the specification (signoff/dac2c_sky130.limits.toml and signoff/dac2c_ihp.limits.toml).

## Tools

These must be installed on the machine:

| Tool | Version | Used for |
|---|---|---|
| xschem | 3.4 | schematics, symbol and testbench netlists |
| ngspice | 45 | simulation |
| Magic | 8.3 | layout, DRC and extraction |
| netgen | 1.5 | LVS on SKY130 |
| KLayout | 0.30 | guard ring check, and LVS on SG13G2 |
| signoff | | sign-off of the cell |

The PDKs are found through `$PDK_ROOT`.

Note that xschem needs a `.xschem` folder in `$HOME`. Where it is missing, some runs exit 1 and write no netlist, so `make` and `make test` create it.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means that every check that failed is listed in signoff/pending, so the cell is not finished. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero.

## Python

madpas needs Python 3.11 or later with numpy, scipy, jinja2, spicelib, matplotlib, pytest and klayout. They are all served by PyPI here, so no package had to be replaced. No separate install step is needed: `make` and `make test` run `python3 -m pip install -e .` themselves when the package or one of these modules cannot be imported. Every make target runs the package from the checkout it is started in, as `python3 -m madpas`, so an install made from another checkout only changes which code the `madpas` command runs. `PYTHON=...` selects another interpreter, such as one of a virtual environment.

## Use

```
make                              # build and sign off the SKY130 cell (KIT=sky130 by default)
make test                         # pytest
make layout netlist KIT=sky130    # only the layout (GDS) and the schematic netlist
make benches                      # the testbenches (xschem/benches) and their code patterns, in build/benches
make checks                       # guard rings, and delta and Cc from the extracted capacitances
make study                        # the switch study (make -C study/sky130)
make thd-reference CORNER=tt JOBS=4   # the thd bench's transistor-level reference, outside CI
make thd-gate GATE_CORNERS="tt ff"  # thd with the reader's W 1 / L 0.5 um gate on out and the gates' swing, outside CI
make picture                      # doc/switch_block_sky130.png of the switch block, from the built GDS
madpas render --kit sky130        # schematics and layout parameters from params/sky130.toml
madpas model --bits 10 --delta 0.001 --osr 10 --shaping 1   # the behavioural loop and its THD
madpas model --map FILE --shaping 1                          # the loop with a share map measured on the cell
madpas signoff --kit sky130       # signoff run signoff/dac2c_sky130.toml
```

`make` renders the SKY130 schematics and layout parameters, builds the layout (build/sky130/madpas_dac2c.gds, from layout/sky130/madpas_dac2c.tcl in Magic) and the schematic netlist (build/sky130/madpas_dac2c.spice, from xschem), and runs the sign-off of the SKY130 cell. Its report is also written to build/signoff-sky130.txt. Before the sign-off it netlists the testbenches delta, settle, noise and power to build/benches with their code patterns from the sequencer, and runs our own checks (`make checks`). signoff then runs every bench at the four locked corners on the extracted cell, among them the thd bench, a command that runs its own short transients (madpas/benches/thd.py), and plants the faults of tests/faults/ in copies. After signoff, `make` holds the largest gate-oxide voltage that the settle bench prints for every switch at 1.98 V at every corner (`python3 -m madpas.benches.oxide check`), because signoff does not judge device voltages, and then t_phase / tau of the share, vref and vss switches at 14 or more at every corner (`python3 -m madpas.benches.ratio check`). An oxide miss passes only while its pending row stands. No row covers a ratio miss, so it fails `make`. Both checks read `LIMITS_FILE` and `SETTLE_RUNS` (`make oxide-check ratio-check SETTLE_RUNS=...`). A pending row that gives its key without a reason fails these gates and `make extracted-check` as garbled. Only SKY130 is built so far, so `KIT=ihp-sg13g2` stops with an error.

The schematics in xschem/sky130/ and layout/sky130/params.tcl are generated by `madpas render` from params/sky130.toml and committed. Edit the parameter file and rerun `madpas render`, never the generated files. A test fails when they are out of date.

`madpas model` runs the requantiser, the hold, the swap schedule and the exact charge-sharing recursion of the cell in numpy and prints the THD row's figure with the others, one a line (doc/model.rst). `--json FILE` and `--plot FILE.png` write the figures and the output spectrum. `python3 -m madpas.model.reproduce` prints the paper's two results as the loop reproduces them, and `python3 -m madpas.model.benchmark` the speed of the recursion.

The benches hang the reader's loads of the architecture on out, each a kit device. settle and power carry a cap_mim_m3_1 of 4.0 fF and noise one of 3.0 fF, which the load dummy on top_a matches. delta holds three cells, with 3.0 fF, 4.0 fF and an nfet_01v8 gate of W 1 / L 0.15 um (the swinging load), and thd two cells, with 4.0 fF and the swinging load. Where a bench holds several cells, its figure is the worse one's (doc/design.rst, section Loads on out). `make thd-gate` runs the thd bench's map and loop at tt and ff with an nfet gate of W 1 / L 0.5 um alone on out, on the runs of the last `make`, and prints thd_gate_db and the capacitance swing of both gates over 0 to vref. No row judges it.

`make thd-reference` runs the thd bench at one corner with `signoff sim`, then runs the bench's tone of 2048 first-order-shaped words through the extracted cell in chunks of 32 words, one ngspice run of one thread per chunk and JOBS at a time, and compares the words with the bench's share map (within 2 dB of THD and 0.1 LSB rms per word). It takes about two core-hours per corner, so CI does not run it. Run one corner at a time, because the target empties signoff's folder of the bench first. It stops when `signoff sim` fails, and after a missed row it goes on only with a fresh log that holds thd_db.

`madpas signoff --kit KIT` can be started anywhere inside the repository. It runs `signoff run` from the repository root and passes on its output and exit status unchanged. The kits are sky130 and ihp-sg13g2. An unknown kit, a missing configuration or a missing `signoff` command is an error (exit 2), never a pass.

## Repository

| Folder | Contents |
|---|---|
| madpas/ | the Python package: the command line, schematic rendering and the behavioural loop (madpas/model/: requantiser, DAC recursion, share maps, swap schedules, sequencer, spectrum and THD) |
| xschem/ | the shared symbols (madpas_dac2c.sym and its blocks), and per kit the rendered schematics and the xschemrc |
| params/ | one parameter file per kit with every size of the cell |
| layout/sky130/ | the Magic Tcl layout script of the SKY130 cell (madpas_dac2c.tcl) and its blocks: logic.tcl, switch.tcl, array.tcl |
| study/sky130/ | the switch study and the input timing study, ngspice decks run by `make -C study/sky130` and `make -C study/sky130 inputs` |
| signoff/ | signoff configurations, the locked limits and the pending list |
| xschem/benches/ | the testbenches, netlisted by `make benches`; their post-processing is in madpas/benches/ |
| tests/ | pytest tests, with inputs we write in tests/cases/ (among them a DRC and LVS case for each layout block), files taken from elsewhere in tests/fixtures/ and the fault patches in tests/faults/ |
| doc/ | design notes and the design review table |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason. Its rows are still run and printed, and CI prints the list after every sign-off. At this stage the list holds, among others, the THD row on SKY130 (met at tt, missed at ss, ss_cold and ff), the two faults that can only be caught once that row is met (swap_stuck and top_coupling), the coupling between the plates, the gate-oxide check at ff, the crossings (the cell fails to convert at ff and 125 C), the whole SG13G2 cell, `madpas size` and the views. Settling is met at every corner. The list itself is authoritative.
