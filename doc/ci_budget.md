# CI budget

CI runs `bash .ci/run` on a fresh clone, which installs the Python environment, builds the reference case and runs `make test` (pytest, then `signoff run signoff/gmci_pixel.toml -j 2`). The whole run must end within 60 minutes on a 2-core machine, and `signoff run -j 2` must stay under 45 minutes.

## 1 Measured wall times

The times below were measured at commit 3dad167 on a clean clone with an empty HOME, limited to two cores with `taskset -c 0,1` on an 8-core machine. `make pvt` ran on the other six cores at the same time.

| step | command | wall time |
|---|---|---|
| whole CI run | `HOME= taskset -c 0,1 bash .ci/run` | 1760 s for `make test`, 29.3 min in all |
| gm/ID tables, within that run | `gmci tables --jobs 2` (32 ngspice runs) | about 140 s |
| pytest, within that run | 713 tests, 8 expected failures | 597 s |
| sign-off, within that run | `signoff run signoff/gmci_pixel.toml -j 2` (spec 950 s, faults 13 s, DRC 9 s) | about 980 s |

The same measurement at commit 50a821b, with the same benches, took 2021 s for `make test` (pytest 680 s, spec 1108 s), so two runs of one tree differ by about 15% on this shared machine.

The run at commit 1260e18 took 860 s (pytest 285 s, sign-off about 400 s). The difference is the numerics that the convergence study asked for (doc/pixel.rst, section 6). The psi bench now runs with chgtol 1e-17 and trtol 1, which takes about 85 s a run on one loaded core against about 19 s before, and it runs at the five corners and over 20 mismatch samples, so it is about 1,000 s of the sign-off's 1,108 s of spec. The stepped ramp takes 8 to 15 s a corner against 3 s, and the harmonic bench at tau / 200 about 12 s against 7 s. The eta, startup, supply, loopgain, offset and toggle benches did not change in cost.

In pytest the proof runs the eta, psi, ramp and harmonic benches of the three cases at tt (fast_bright 198 s, with m = 128, reference 95 s, slow_dim 28 s), the slow case's psi bench at 125 C takes 26 s, and tests/test_psi.py runs the psi bench with a planted offset in three ways (154 s for the three). These figures are from a pytest run on the same machine with the convergence study running beside it.

The gm/ID tables are ten sweep decks of 8 to 9 s each and 22 mismatch decks of about 7 s each, on one thread per run, and are cached under build/gmid, so only a fresh clone pays for them.

## 2 What the sign-off run holds

The sign-off run of section 1 checks the op-amp's layout (DRC, LVS and extraction), runs loopgain, offset and toggle on the extracted op-amp and the pixel's eta, ramp, psi, harmonic, startup and supply benches on its schematic at the five corners, the offset and psi benches over 20 mismatch samples at tt, and the two planted faults. tail_halved rebuilds and extracts the op-amp and runs the gain row, and c1_shrunk rebuilds the pixel's schematic and runs the eta row.

`make pvt` (outside CI) at commit 3dad167, with `JOBS=6` on six cores, took 1,292 s in all: every bench at the 33 corners, the psi bench over 60 samples and the offset bench over 20 and 60. The run at commit 50a821b took 1,549 s. `make convergence JOBS=7` took 350 s on seven cores.
