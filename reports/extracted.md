# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 0/512 | 1.798 / 0.001 | 0/512 | 1.597 / 0.008 |
| htbl_th2 | 0/512 | 1.798 / 0.001 | 0/512 | 1.391 / 0.221 |
| htbl_th3 | 70/512 | 0.000 / 1.800 | 46/512 | 0.027 / 1.575 |
| htbl_th4 | 112/512 | 0.000 / 1.800 | 72/512 | 0.010 / 1.590 |
| htbl_th5 | 58/512 | 0.000 / 1.800 | 56/512 | 0.034 / 1.562 |
| htbl_th6 | 16/512 | 0.000 / 1.800 | 16/512 | 0.024 / 1.572 |
| htbl_th7 | 2/512 | 0.000 / 1.800 | 2/512 | 0.019 / 1.577 |
| htbl_y0 | 0/30 | 1.719 / 0.001 | 0/30 | 1.387 / 0.002 |
| htbl_y1 | 0/14 | 1.800 / 0.000 | 0/14 | 1.596 / 0.000 |
| htbl_y2 | 0/6 | 1.800 / 0.000 | 0/6 | 1.600 / 0.000 |
| dcvs_and2 | 0/34 | 1.800 / 0.000 | 0/34 | 1.586 / 0.001 |
| dcvs_xor2 | 0/34 | 1.796 / 0.000 | 0/34 | 1.481 / 0.010 |
| dcvs_xor3 | 0/130 | 1.509 / 0.036 | 9/130 | 0.006 / 0.645 |
| dcvs_maj3 | 0/130 | 1.792 / 0.001 | 0/130 | 1.274 / 0.014 |

Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse of two placements of the ones):

| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |
|---|---|---|
| htbl_th1 | -0.137, right | +0.205, right |
| htbl_th2 | -0.188, right | +0.039, right |
| htbl_th3 | -0.122, right | -0.008, WRONG |
| htbl_th4 | -0.103, right | -0.026, WRONG |
| htbl_th5 | -0.066, right | -0.034, WRONG |
| htbl_th6 | -0.048, right | -0.038, WRONG |
| htbl_th7 | -0.043, right | -0.040, WRONG |
