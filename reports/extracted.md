# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 0/512 | 1.799 / 0.005 | 0/512 | 1.590 / 0.025 |
| htbl_th2 | 0/512 | 1.798 / 0.004 | 0/512 | 1.596 / 0.010 |
| htbl_th3 | 0/512 | 1.798 / 0.005 | 0/512 | 1.595 / 0.010 |
| htbl_th4 | 0/512 | 1.798 / 0.005 | 0/512 | 1.589 / 0.011 |
| htbl_th5 | 0/512 | 1.798 / 0.005 | 0/512 | 1.578 / 0.014 |
| htbl_th6 | 0/512 | 1.798 / 0.005 | 0/512 | 1.563 / 0.017 |
| htbl_th7 | 0/512 | 1.797 / 0.006 | 0/512 | 1.552 / 0.022 |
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
| htbl_th1 | -0.060, right | +0.258, right |
| htbl_th2 | -0.328, right | +0.276, right |
| htbl_th3 | -0.150, right | +0.175, right |
| htbl_th4 | -0.079, right | +0.106, right |
| htbl_th5 | -0.045, right | +0.073, right |
| htbl_th6 | -0.026, right | +0.049, right |
| htbl_th7 | -0.038, right | +0.010, WRONG |
