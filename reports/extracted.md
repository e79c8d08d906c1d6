# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 126/512 | 0.001 / 1.800 | 54/512 | 0.016 / 1.596 |
| htbl_th2 | 240/512 | 0.001 / 1.800 | 240/512 | 0.002 / 1.599 |
| htbl_th3 | 122/512 | 0.001 / 1.800 | 94/512 | 0.020 / 1.581 |
| htbl_th4 | 70/512 | 0.000 / 1.800 | 70/512 | 0.008 / 1.593 |
| htbl_th5 | 58/512 | 0.000 / 1.800 | 58/512 | 0.001 / 1.599 |
| htbl_th6 | 112/512 | 0.001 / 1.800 | 88/512 | 0.013 / 1.584 |
| htbl_th7 | 2/512 | 0.001 / 1.789 | 2/512 | 0.008 / 1.568 |
| htbl_y0 | 0/30 | 1.728 / 0.001 | 0/30 | 1.404 / 0.002 |
| htbl_y1 | 0/14 | 1.800 / 0.000 | 0/14 | 1.596 / 0.000 |
| htbl_y2 | 0/6 | 1.800 / 0.000 | 0/6 | 1.600 / 0.000 |
| dcvs_and2 | 0/34 | 1.800 / 0.000 | 0/34 | 1.284 / 0.025 |
| dcvs_xor2 | 0/34 | 1.787 / 0.001 | 3/34 | 0.307 / 0.376 |
| dcvs_xor3 | 0/130 | 1.379 / 0.047 | 9/130 | -0.022 / 0.680 |
| dcvs_maj3 | 0/130 | 1.790 / 0.001 | 15/130 | -0.024 / 0.650 |

Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse of two placements of the ones):

| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |
|---|---|---|
| htbl_th1 | -0.418, right | -0.206, WRONG |
| htbl_th2 | -0.482, right | -0.286, WRONG |
| htbl_th3 | -0.140, right | -0.016, WRONG |
| htbl_th4 | +0.027, WRONG | +0.138, right |
| htbl_th5 | -0.393, right | -0.361, WRONG |
| htbl_th6 | +0.021, WRONG | +0.091, right |
| htbl_th7 | -0.540, right | -0.540, WRONG |
