# After extraction

Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).

| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |
|---|---|---|---|---|
| htbl_th1 | 0/512 | 1.800 / 0.001 | 0/512 | 1.590 / 0.021 |
| htbl_th2 | 0/512 | 1.800 / 0.000 | 0/512 | 1.597 / 0.004 |
| htbl_th3 | 0/512 | 1.800 / 0.000 | 0/512 | 1.595 / 0.004 |
| htbl_th4 | 0/512 | 1.800 / 0.001 | 0/512 | 1.590 / 0.005 |
| htbl_th5 | 0/512 | 1.799 / 0.001 | 0/512 | 1.582 / 0.007 |
| htbl_th6 | 0/512 | 1.798 / 0.001 | 0/512 | 1.571 / 0.010 |
| htbl_th7 | 0/512 | 1.798 / 0.001 | 0/512 | 1.509 / 0.024 |
| htbl_y0 | 0/30 | 1.784 / 0.001 | 0/30 | 1.544 / 0.003 |
| htbl_y1 | 0/14 | 1.800 / 0.000 | 0/14 | 1.598 / 0.000 |
| htbl_y2 | 0/6 | 1.800 / 0.000 | 0/6 | 1.600 / 0.000 |
| dcvs_and2 | 0/34 | 1.800 / 0.000 | 0/34 | 1.586 / 0.001 |
| dcvs_xor2 | 0/34 | 1.795 / 0.000 | 0/34 | 1.536 / 0.002 |
| dcvs_xor3 | 0/130 | 1.509 / 0.036 | 9/130 | 0.006 / 0.645 |
| dcvs_maj3 | 0/130 | 1.792 / 0.001 | 0/130 | 1.274 / 0.014 |

Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse of two placements of the ones):

| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |
|---|---|---|
| htbl_th1 | -0.050, right | +0.210, right |
| htbl_th2 | -0.347, right | +0.221, right |
| htbl_th3 | -0.159, right | +0.134, right |
| htbl_th4 | -0.065, right | +0.072, right |
| htbl_th5 | -0.024, right | +0.033, right |
| htbl_th6 | -0.021, right | +0.008, right |
| htbl_th7 | -0.054, right | -0.044, WRONG |
