# Diffusion ordering: synthesised width against the brute-force minimum

Written by `evlas report euler`. *synth* is the order `evlas synth` draws (greedy from every start plus a bounded branch-and-bound); *minimum* is the branch-and-bound over every column order and device orientation, cut at 30000 search nodes (a count, not a time: the report is the same on any machine). 'proven' when it finished; 'proven by the lower bound' when an order met the search's lower bound at the root, so that none can be narrower; when cut, *minimum* gives the lower bound..the narrowest order found. Widths in sites of 0.46 um; trails = networkx lower bound on diffusion chains per row (n/p). *drawn* is the width of the routed cell in build/mag: wider than the ordering where the router asked for room (evlas/synth.py), or where the ordering that keeps nets together was the one that routed. Cells with matched halves (the threshold gates, `*.EVLAS mirror=`) are ordered as a left half and its mirror image, so that both sides of the latch load their nets alike (evlas/mirror.py); their minimum is that of the unconstrained order. A cell with its own well taps (`*.EVLAS taps=ends`, the threshold gates) carries a tap of 2 sites at each end: synth and minimum include those 4 sites (evlas/taps.py).

| cell | fets | columns | synth sites | drawn sites | breaks | minimum sites | search | trails n/p |
|---|---|---|---|---|---|---|---|---|
| buf_2 | 6 | 3 | 4 | 4 | 0 | 4 | proven by the lower bound, 4 nodes | 1/1 |
| buf_4 | 10 | 5 | 6 | 6 | 0 | 6 | proven by the lower bound, 6 nodes | 1/1 |
| dcvs_and2 | 6 | 6 | 7 | 8 | 1 | 7 | proven by the lower bound, 7 nodes | 1/1 |
| dcvs_maj3 | 12 | 12 | 13 | 16 | 1 | 13 | proven by the lower bound, 13 nodes | 1/1 |
| dcvs_xor2 | 10 | 10 | 11 | 16 | 2 | 11 | proven by the lower bound, 11 nodes | 1/1 |
| dcvs_xor3 | 12 | 12 | 14 | 23 | 1 | 13..14 | cut at 30000 nodes (budget) | 1/1 |
| decap_3 | 2 | 2 | 3 | 3 | 0 | 3 | proven by the lower bound, 3 nodes | 1/1 |
| fill_1 | 0 | 0 | 1 | 1 | 0 | 1 | no devices | - |
| fill_2 | 0 | 0 | 2 | 2 | 0 | 2 | no devices | - |
| fill_4 | 0 | 0 | 4 | 4 | 0 | 4 | no devices | - |
| htbl_th1 | 38 | 34 | 40 | 48 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th2 | 38 | 34 | 40 | 42 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th3 | 38 | 34 | 40 | 42 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th4 | 38 | 34 | 40 | 42 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th5 | 38 | 34 | 40 | 42 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th6 | 38 | 34 | 40 | 42 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_th7 | 38 | 34 | 40 | 46 | 5 | 38 | proven by the lower bound, 78 nodes | 2/1 |
| htbl_y0 | 14 | 7 | 10 | 14 | 2 | 10 | proven, 1375 nodes | 1/1 |
| htbl_y1 | 6 | 3 | 4 | 4 | 0 | 4 | proven by the lower bound, 4 nodes | 1/1 |
| htbl_y2 | 2 | 1 | 3 | 3 | 0 | 3 | proven by the lower bound, 2 nodes | 1/1 |
| inv_1 | 2 | 1 | 3 | 3 | 0 | 3 | proven by the lower bound, 2 nodes | 1/1 |
| inv_2 | 4 | 2 | 3 | 3 | 0 | 3 | proven by the lower bound, 3 nodes | 1/1 |
| tap_2 | 0 | 0 | 2 | 2 | 0 | 2 | no devices | - |
| tie | 4 | 2 | 3 | 3 | 0 | 3 | proven by the lower bound, 3 nodes | 1/1 |
