# pilot-well

A gated multi-cycle integrator (GMCI) pixel for modulated infrared imaging on SKY130, and `gmci`, the Python tool that sizes the pixel for a detector and background case and proves the sizing in ngspice and in layout. A weak repetitive signal is integrated over many cycles while a background that would fill the well is cancelled cycle by cycle, following the switched-capacitor integrator of the GMCI thesis, section 3.2.

## 1 Status

The sizing tool turns a detector and background case into the sized pixel (doc/sizing.rst). The pixel's three cells have their schematics: the chopper-stabilised op-amp `gmci_opamp`, the PTAT bias `gmci_ptat` and the switched-capacitor integrator `gmci_pixel`. Only the op-amp has a layout, so it is the only cell that is signed off after extraction. The rows of the PTAT and the pixel are judged on their schematics and stay in signoff/pending. The rejection over 20 mismatch samples at ss_cold is run outside CI by `make slow-mc` (doc/pvt/slow_mc.md), because its 21 psi runs would take 17 of CI's 60 minutes on two cores, and a row of it could gate nothing until the pixel is laid out. design/reference/sizing.toml, the signed-off sizing, is written only by `make reference-sizing`.

A user can do the following today.

| part | what can be done |
|---|---|
| `gmci tables` | gm/ID tables of nfet_01v8 and pfet_01v8 at the five sign-off corners, with the mismatch sigma of Vgs, under build/gmid |
| `gmci case new` | a detector and background case, checked field by field before it is written |
| `gmci size CASE` | the sizes of every device, vref and the predicted figures in build/NAME/sizing.toml, or a refusal that names the limiting field, the figure reached and needed and the sizes that came closest; C2 grows for the dump's settling and the zigzag, S1 to S3 for a predicted rejection of 50 dB at every corner (also with a switch 3.5 sigma weak under mismatch), and then the op-amp's current |
| `gmci netlist`, `benches`, `layout` | the three cells' netlists, the benches and the op-amp's layout under build/NAME |
| `gmci prove CASE` | the case's eta, PSI gain, one-sided swing and f response predicted against its benches on the schematic at tt, within 10%, its 2f output at least 30 dB below f, and its rejection at tt and ss_cold at least 40 dB and at most 3 dB below the prediction, ending with a table of predicted, simulated and error |
| `gmci windows CASE` | the transmission window of a case as a PNG, and its responses at f, 2f and 3f |
| `gmci_opamp` | sign-off through DRC, LVS and extraction, with the benches loopgain, offset and toggle |
| benches psi, eta, ramp, harmonic, startup and supply | the pixel's rows on the schematic at the five corners, and the rejection over 20 mismatch samples at tt; every transient bench stops a run in which the op-amp's node yz leaves -0.5 V to VDD + 0.5 V |
| `make convergence` | each transient bench at tt and at its worst corner against ten times tighter numerics, on the run decks of the last sign-off (doc/pixel.rst, section 6) |
| `make pvt`, `make slow-mc` | the benches over the full PVT set, and the psi bench over the 20 mismatch samples at ss_cold, both outside CI |

The parts below are not built yet. Each stands in signoff/pending, which CI prints.

| part | rows in signoff/pending |
|---|---|
| the rejection of the 6 nA case at tt, which the per-phase model predicts 6.2 dB above its psi bench | `sizing:proof_cases` |
| pixel and PTAT layouts, so the pixel's rows after extraction | the `gmci_pixel:spec:*` rows, `layout:*`, `stretch:*` |
| views (symbol, LEF, Verilog-A) and the datasheet | `views:*` |
| planted faults of the pixel, and a tail fault of the op-amp that no reduction of the tail catches yet | `faults:*`, `gmci_pixel:faults:*` |
| full PVT set of the pixel | `gmci_pixel_pvt:spec:*` |
| next step (4x4 tile with column readout, pixel-level sigma-delta converter) | `next:*` |

## 2 Commands

Two commands are used on a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make` | installs the Python environment (.venv), builds the gm/ID tables under build/gmid and the reference case from design/reference/sizing.toml: netlists, benches and layout under build/reference |
| `make test` | what CI runs, which is pytest and then `signoff run signoff/gmci_pixel.toml -j 2` |

The `gmci` commands take either a case file or a sized name. A case file is a path, or a bare name that stands for tests/cases/NAME.toml. A sized name is the case.name of a sizing, read from design/NAME/sizing.toml where one is committed (only the reference) and otherwise from build/NAME/sizing.toml. Every command writes under build/, so a daily run on a new case never touches the signed-off reference.

| command | takes | writes |
|---|---|---|
| `gmci tables` | nothing | build/gmid |
| `gmci case new NAME` | options | the case file named by --out, ./NAME.toml by default |
| `gmci size CASE` | a case file | build/NAME/sizing.toml; refused where that file, or design/NAME/sizing.toml, was written from another case file |
| `gmci prove CASE` | a case file | nothing kept, unless --keep names a folder for the runs |
| `gmci windows CASE` | a case file | build/NAME/windows.png |
| `gmci netlist`, `benches`, `layout NAME` | a sized name | build/NAME/netlist, benches and gds |

`gmci size` and `gmci prove` print one line per step (tables loaded, op-amp chosen, the search's result, the predicted swing, each bench with its corner and run time). Other make targets are `make tables`, `make netlist|benches|layout CASE=name` for one case, `make reference-sizing` to size tests/cases/reference.toml and copy the result to design/reference/sizing.toml, `make update-benches` to copy freshly rendered reference benches into benches/, `make pvt` for the full PVT set outside CI, `make slow-mc` for the rejection over 20 mismatch samples at ss_cold outside CI, and `make convergence` for the numerics study on the run decks that the last sign-off left under build/signoff. `make pvt` writes its worst-case table to doc/pvt/table.md and `make slow-mc` its table to doc/pvt/slow_mc.md.

## 3 Tools the project needs

The following tools are used. `.ci/run` installs make and patch when they are missing (section 4), and every other tool must already be on the machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off of DRC, LVS, extraction and the specification rows over corners and mismatch |
| ngspice 45 | simulation, one thread per run |
| Magic, Netgen, KLayout | called by `signoff` for DRC, LVS and extraction |
| SKY130 (sky130A) under `$PDK_ROOT` | models and rule decks |
| Python 3.11 or newer, with its venv and ensurepip modules | the `gmci` package (numpy, scipy, jinja2, gdstk, matplotlib, pytest from PyPI) |
| make | the commands of section 2 |
| patch | the sign-off's planted faults, which are patches applied with `patch -p1` |

PDK_ROOT must be set in the environment to the folder that holds sky130A for every command that runs ngspice: `gmci tables`, `gmci size`, `gmci prove`, `make` and `make test`. `gmci case new`, `netlist`, `benches`, `layout` and `windows` run without it. Neither `gmci` nor `.ci/run` assumes a default, and both stop with a message naming PDK_ROOT when it is unset or holds no sky130A model library.

## 4 Continuous integration

CI runs `.ci/run` on a fresh clone. It first checks the tools that it cannot install, Python 3.11 or newer with venv and ensurepip, ngspice 45 and PDK_ROOT, and stops before anything is built, naming every one that is missing or too old. It then installs make and patch if they are missing, prints signoff/pending and calls `make test`, whose first step creates the Python environment. CI installs the following, and nothing else.

| installed | from | when |
|---|---|---|
| make, patch | Debian's packages, with apt-get | only when missing |
| Python virtual environment .venv with the `gmci` package and its dependencies | PyPI, with pip | by `make`, when .venv is absent or pyproject.toml has changed |

An empty or unwritable HOME is replaced by a temporary folder, so pip and Magic still have somewhere to write.

## 5 Sign-off verdicts

The last line of `signoff run` is its verdict, and its exit status decides whether CI passes.

| last line | exit | meaning | CI |
|---|---|---|---|
| SIGNOFF PASS | 0 | every check passed or had nothing to judge, and the run is signed off | passes |
| SIGNOFF OPEN | 0 | everything that failed is on signoff/pending, and the run is not signed off | passes, because each open item is listed |
| SIGNOFF FAIL | 1 | an item failed that is not on signoff/pending | fails |
| SIGNOFF ERROR | 2 | a configuration could not be read | fails |

Only SIGNOFF PASS is signed off. A row leaves signoff/pending once it is met, so a row that was met and then fails is not on the list. Such a run ends in SIGNOFF FAIL with exit 1, and CI fails.

## 6 Layout of the repository

The repository is laid out by part.

| folder | contents |
|---|---|
| src/gmci | the tool: gm/ID tables (gmid), cases, theory, the per-phase model (cycles), ngspice runs for the sizing (operating), the technology, op-amp, PTAT and pixel sizing (technology, opamp, ptat, pixel), the swing (swing), the search and its figures (sizing), the sizing file (sizing_file), netlists, proof, layout generator, ngspice runner and command line |
| src/gmci/templates | Jinja2 templates of the cells and benches |
| design/reference | the signed-off sizing of the reference pixel, written by `make reference-sizing` |
| benches | ngspice decks for sign-off, rendered for the reference case |
| signoff | sign-off configuration, copies of the locked limits, pending list |
| doc | design notes of the op-amp, the PTAT, the pixel and the sizing tool, design review, PVT table, CI budget |
| studies | the convergence study of the benches' numerics |
| tests | pytest, with tests/cases (written here, among them the detector cases reference, fast_bright and slow_dim, the 6 nA case bright_6na, the 50 Mohm case low_rd, the short dead-time case short_dump and the refused 50 Hz case slow_50hz) and tests/faults (planted faults) |
