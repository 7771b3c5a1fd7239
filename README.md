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

Note that xschem needs a `.xschem` folder in `$HOME`. Where it is missing, some runs exit 1 and write no netlist, so create it first (`mkdir -p ~/.xschem`).

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means that every check that failed is listed in signoff/pending, so the cell is not finished. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero.

## Python

madpas needs Python 3.11 or later with numpy, scipy, jinja2, spicelib, matplotlib and pytest. They are all served by PyPI here, so no package had to be replaced. Install the package and the `madpas` command with:

```
python3 -m pip install -e .
```

## Use

```
make                              # build and sign off the SKY130 cell (KIT=sky130 by default)
make test                         # pytest
make layout netlist KIT=sky130    # only the layout and the extracted netlist
madpas signoff --kit sky130       # signoff run signoff/dac2c_sky130.toml
```

`make` renders the SKY130 schematic and layout parameters, builds the layout and the netlists and runs the sign-off of the SKY130 cell. Its report is also written to build/signoff-sky130.txt.

`madpas signoff --kit KIT` can be started anywhere inside the repository. It runs `signoff run` from the repository root and passes on its output and exit status unchanged. The kits are sky130 and ihp-sg13g2. An unknown kit, a missing configuration or a missing `signoff` command is an error (exit 2), never a pass.

## Repository

| Folder | Contents |
|---|---|
| madpas/ | the Python package: model, sizing, kit files, bench post-processing and the command line |
| xschem/ | the shared symbol, the schematics and the testbenches |
| layout/sky130/ | the Magic Tcl layout script of the SKY130 cell and the guard ring check |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | pytest tests, with inputs we write in tests/cases/, files taken from elsewhere in tests/fixtures/ and the fault patches in tests/faults/ |
| doc/ | design notes and the design review table |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason. Its rows are still run and printed, and CI prints the list after every sign-off. At this stage the list holds, among others, the SKY130 testbenches (delta, settling, noise, THD and power), the whole SG13G2 cell, the behavioural model, `madpas size`, the planted faults and the views. The list itself is authoritative.
