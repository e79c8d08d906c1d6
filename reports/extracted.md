# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 0/512 | 1.797 / 0.005 | 0/512 | 1.589 / 0.025 |
| htbl_th2 | 0/512 | 1.798 / 0.004 | 0/512 | 1.596 / 0.010 |
| htbl_th3 | 0/512 | 1.798 / 0.005 | 0/512 | 1.582 / 0.013 |
| htbl_th4 | 70/512 | 0.004 / 1.799 | 70/512 | 0.058 / 1.421 |
| htbl_th5 | 70/512 | 0.004 / 1.800 | 70/512 | 0.015 / 1.572 |
| htbl_th6 | 112/512 | 0.005 / 1.800 | 42/512 | 0.013 / 1.583 |
| htbl_th7 | 56/512 | 0.006 / 1.800 | 29/512 | 0.014 / 1.588 |
| htbl_y0 | 0/30 | 1.733 / 0.001 | 0/30 | 1.406 / 0.002 |
| htbl_y1 | 0/14 | 1.800 / 0.000 | 0/14 | 1.598 / 0.000 |
| htbl_y2 | 0/6 | 1.800 / 0.000 | 0/6 | 1.600 / 0.000 |
| dcvs_and2 | 0/34 | 1.800 / 0.000 | 0/34 | 1.586 / 0.001 |
| dcvs_xor2 | 0/34 | 1.796 / 0.000 | 0/34 | 1.481 / 0.010 |
| dcvs_xor3 | 0/130 | 1.509 / 0.036 | 9/130 | 0.006 / 0.645 |
| dcvs_maj3 | 0/130 | 1.792 / 0.001 | 0/130 | 1.274 / 0.014 |

Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse of two placements of the ones):

| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |
|---|---|---|
| htbl_th1 | -0.105, right | +0.381, right |
| htbl_th2 | -0.243, right | +0.341, right |
| htbl_th3 | -0.064, right | +0.246, right |
| htbl_th4 | +0.038, WRONG | +0.209, right |
| htbl_th5 | +0.080, WRONG | +0.182, right |
| htbl_th6 | +0.103, WRONG | +0.163, right |
| htbl_th7 | +0.133, WRONG | +0.157, right |
