# Diffusion ordering: synthesised width against the brute-force minimum

Written by `evlas report euler`. *synth* is the order `evlas synth` draws (greedy from every start plus a bounded branch-and-bound); *minimum* is the exhaustive branch-and-bound over every column order and device orientation (time limit 20.0 s; 'proven' when it finished). Widths in sites of 0.46 um; trails = networkx lower bound on diffusion chains per row (n/p).

| cell | fets | columns | synth sites | breaks | minimum sites | search | trails n/p |
|---|---|---|---|---|---|---|---|
| buf_2 | 6 | 3 | 4 | 0 | 4 | proven, 9 nodes, 0.0 s | 1/1 |
| buf_4 | 10 | 5 | 6 | 0 | 6 | proven, 6 nodes, 0.0 s | 1/1 |
| dcvs_and2 | 6 | 6 | 7 | 1 | 7 | proven, 698 nodes, 0.0 s | 1/1 |
| dcvs_maj3 | 12 | 12 | 13 | 1 | 13 | proven, 17753 nodes, 5.0 s | 1/1 |
| dcvs_xor2 | 8 | 8 | 10 | 2 | 10 | proven, 10944 nodes, 0.9 s | 1/1 |
| dcvs_xor3 | 12 | 12 | 14 | 2 | 13..14 | cut at 20.0 s, 211200 nodes | 1/1 |
| decap_3 | 2 | 2 | 3 | 0 | 3 | proven, 3 nodes, 0.0 s | 1/1 |
| fill_1 | 0 | 0 | 1 | 0 | 1 | no devices | - |
| fill_2 | 0 | 0 | 2 | 0 | 2 | no devices | - |
| fill_4 | 0 | 0 | 4 | 0 | 4 | no devices | - |
| htbl_th1 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 66048 nodes | 2/1 |
| htbl_th2 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 69632 nodes | 2/1 |
| htbl_th3 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 70400 nodes | 2/1 |
| htbl_th4 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 68096 nodes | 2/1 |
| htbl_th5 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 64000 nodes | 2/1 |
| htbl_th6 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 45056 nodes | 2/1 |
| htbl_th7 | 35 | 31 | 31 | 1 | 31..31 | cut at 20.0 s, 45568 nodes | 2/1 |
| htbl_y0 | 14 | 7 | 10 | 2 | 10 | proven, 1375 nodes, 0.5 s | 1/1 |
| htbl_y1 | 6 | 3 | 4 | 0 | 4 | proven, 4 nodes, 0.0 s | 1/1 |
| htbl_y2 | 2 | 1 | 3 | 0 | 3 | proven, 2 nodes, 0.0 s | 1/1 |
| inv_1 | 2 | 1 | 3 | 0 | 3 | proven, 2 nodes, 0.0 s | 1/1 |
| inv_2 | 4 | 2 | 3 | 0 | 3 | proven, 3 nodes, 0.0 s | 1/1 |
| tap_2 | 0 | 0 | 2 | 0 | 2 | no devices | - |
| tie | 4 | 2 | 3 | 0 | 3 | proven, 3 nodes, 0.0 s | 1/1 |
