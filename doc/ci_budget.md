# CI budget

CI runs `bash .ci/run` on a fresh clone, which installs the Python environment, builds the reference case and runs `make test` (pytest, then `signoff run signoff/gmci_pixel.toml -j 2`). The whole run must end within 60 minutes on a 2-core machine, and `signoff run -j 2` must stay under 45 minutes.

## 1 Measured wall times

The times below were measured on clean clones with an empty HOME, limited to two cores with `taskset -c 0,1` on an 8-core machine, while other work ran on the other six cores.

| commit | what `make test` held | pytest | sign-off spec | `make test` |
|---|---|---|---|---|
| 2507ab5 | the same, with the step-line and bound tests | 596 s (826 tests, 6 expected failures) | 718 s | 1427 s |
| 4a2889e | pytest with five proven cases (bright_6na and low_rd in place of bright_6na_c2), then the sign-off without the 20 samples at ss_cold | 752 s (815 tests, 7 expected failures) | 823 s | 1749 s |
| 190e50f | pytest, then the sign-off with a printed 20-sample row at ss_cold | 1159 s (756 tests, 9 expected failures) | 1905 s | 3325 s |
| 68d6925 | the same, with the sign-off running beside pytest | 1978 s | not printed apart | 3214 s |
| 3dad167 | before the sizing for the slow corner | 597 s | 950 s | 1760 s |

Both runs with the 20 samples at ss_cold came within 7 minutes of the 60, and running the two halves side by side saved under 2 minutes, because each keeps both cores busy. The 20 samples at ss_cold therefore run outside CI (`make slow-mc`, section 2). A psi run takes about 100 s on one free core of this machine, so the 21 runs of the slow Monte Carlo are about 17 minutes on two cores, and `make test` without them is expected near 2300 s.

The sign-off's spec grew from 950 s to 1905 s at 190e50f: the 21 psi runs at ss_cold (about 1000 s on two cores) and the harmonic bench at chgtol 1e-17 and trtol 1 (about 21 s a run against 12 s). pytest grew from 597 s to 1159 s: the proof now runs the psi bench at ss_cold for every case and proves a fourth case (bright_6na_c2), and each sizing runs the switch table, the op-amp's AC response at the five corners and the vm leakage for each switch width it tries. The slowest tests, from `pytest --durations` on six free cores at 68d6925, are the proofs of fast_bright (176 s), bright_6na_c2 (141 s), reference (126 s) and slow_dim (46 s), and the psi bench with a planted offset (174 s for three runs).

At 4a2889e `.ci/run` passed with `make test` at 1749 s, and at 2507ab5 at 1427 s. pytest took 752 and 596 s against 1159 s at 190e50f although it proves five cases instead of four. The cause of the drop, and of the spread between two runs of nearly the same tree, was not traced. In a `pytest --durations` run of the working tree before e5c6d9c, beside other work on the eight cores, the slowest tests were the proofs of fast_bright (143 s), reference and bright_6na (85 s each), low_rd (74 s) and slow_dim (37 s). short_dump is proven outside CI.

The gm/ID tables are ten sweep decks of 8 to 9 s each and 22 mismatch decks of about 7 s each, on one thread per run, and are cached under build/gmid with the switch spread tables of the sizing, so only a fresh clone pays for them.

## 2 What the sign-off run holds

The sign-off run of section 1 checks the op-amp's layout (DRC, LVS and extraction), runs loopgain, offset and toggle on the extracted op-amp and the pixel's eta, ramp, psi, harmonic, startup and supply benches on its schematic at the five corners, the offset and psi benches over 20 mismatch samples at tt, and the two planted faults. tail_halved rebuilds and extracts the op-amp and runs the gain row, and c1_shrunk rebuilds the pixel's schematic and runs the eta row.

`make pvt` (outside CI) at commit b0b10c8, with `JOBS=6` on six cores beside a CI run, took 1825 s of spec, and 1244 s at 4a2889e: every bench at the 33 corners, the psi bench over 60 samples at tt and 20 at the slow crossing, and the offset bench over 20 and 60. `make slow-mc` runs the psi bench at ss_cold over the 20 seeds of the rejection_mc row, 21 runs, in about 7 minutes on six cores. `make convergence JOBS=7` took 350 s on seven cores at commit 50a821b.
