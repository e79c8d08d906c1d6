# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 0/512 | 1.799 / 0.001 | 0/512 | 1.597 / 0.008 |
| htbl_th2 | 0/512 | 1.798 / 0.000 | 0/512 | 1.585 / 0.019 |
| htbl_th3 | 0/512 | 1.798 / 0.001 | 46/512 | 0.401 / 1.225 |
| htbl_th4 | 26/512 | 0.000 / 1.800 | 24/512 | 0.034 / 1.565 |
| htbl_th5 | 42/512 | 0.000 / 1.800 | 2/512 | 0.018 / 1.581 |
| htbl_th6 | 14/512 | 0.000 / 1.800 | 14/512 | 0.728 / 0.927 |
| htbl_th7 | 2/512 | 0.000 / 1.800 | 2/512 | 0.543 / 1.091 |
| htbl_y0 | 0/30 | 1.727 / 0.001 | 0/30 | 1.402 / 0.002 |
| htbl_y1 | 0/14 | 1.800 / 0.000 | 0/14 | 1.596 / 0.000 |
| htbl_y2 | 0/6 | 1.800 / 0.000 | 0/6 | 1.600 / 0.000 |
| dcvs_and2 | 0/34 | 1.800 / 0.000 | 0/34 | 1.593 / 0.001 |
| dcvs_xor2 | 0/34 | 1.796 / 0.000 | 0/34 | 1.489 / 0.009 |
| dcvs_xor3 | 0/130 | 1.379 / 0.047 | 9/130 | -0.022 / 0.680 |
| dcvs_maj3 | 0/130 | 1.795 / 0.000 | 0/130 | 1.326 / 0.014 |

Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse of two placements of the ones):

| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |
|---|---|---|
| htbl_th1 | -0.127, right | +0.241, right |
| htbl_th2 | -0.184, right | +0.082, right |
| htbl_th3 | -0.109, right | +0.035, right |
| htbl_th4 | -0.086, right | +0.017, right |
| htbl_th5 | -0.077, right | +0.010, right |
| htbl_th6 | -0.031, right | +0.007, right |
| htbl_th7 | -0.024, right | +0.005, right |
