# Planted faults

## 1 Main tail at half its fins

The patch `main_tail_half.patch` draws each of the sixteen units of the main driver's tail (Nt00 to Nt15 in `circuits/main_driver.sp`) with 20 fins instead of 40. The main current falls to 56 % of its unpatched value at ss_hot and 51 % at ff_hot, and the noise terms of the model's budget grow as the OMA falls. No pulse code sets the main current, so training cannot win the eye back. Its entry in `signoff/faults.toml` expects the row `model_eye_1e12` (at least 30 %) to fail.

The table below gives the model bench with the patch at each corner, from `signoff sim signoff/guavel.toml model --corner CORNER` on a patched copy of commit f84d539.

| Corner | Main step (mA) | Settled OMA (uW) | ISI-only height (%) | Eye height at 1e-12 (%) | Row | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 4.26 | 806 | 73.9 | 33.8 | met | 443 |
| ss_hot | 3.99 | 805 | 76.5 | 37.6 | met | 465 |
| ss_cold | 4.08 | 833 | 75.0 | 35.8 | met | 482 |
| ff_cold | 4.40 | 759 | 72.3 | 29.96 | missed | 509 |
| ff_hot | 4.33 | 742 | 72.5 | 28.6 | missed | 415 |

The same bench without the patch gave the following at two corners.

| Corner | Main step (mA) | Settled OMA (uW) | ISI-only height (%) | Eye height at 1e-12 (%) |
|---|---|---|---|---|
| ss_hot | 7.12 | 1,374 | 66.8 | 43.0 |
| ff_hot | 8.41 | 1,403 | 62.0 | 38.9 |

The row fails only at the fast corners, by 0.04 points at ff_cold and 1.4 points at ff_hot. A change that raises the model's eye there by more than that lets the fault pass, so the fault must be run again after every change to the model.

The fault reruns the model bench at all five corners, 2,314 CPU-s in all in these runs.
