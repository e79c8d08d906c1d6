# Diffusion ordering: synthesised width against the brute-force minimum

Written by `evlas report euler`. *synth* is the order `evlas synth` draws (greedy from every start plus a bounded branch-and-bound); *minimum* is the exhaustive branch-and-bound over every column order and device orientation (time limit 60.0 s; 'proven' when it finished). Widths in sites of 0.46 um; trails = networkx lower bound on diffusion chains per row (n/p).

| cell | fets | columns | synth sites | breaks | minimum sites | search | trails n/p |
|---|---|---|---|---|---|---|---|
| buf_2 | 6 | 3 | 4 | 0 | 4 | proven, 19 nodes, 0.0 s | 1/1 |
| buf_4 | 10 | 5 | 6 | 0 | 6 | proven, 17 nodes, 0.0 s | 1/1 |
| decap_3 | 2 | 2 | 3 | 0 | 3 | proven, 3 nodes, 0.0 s | 1/1 |
| fill_1 | 0 | 0 | 1 | 0 | 1 | no devices | - |
| fill_2 | 0 | 0 | 2 | 0 | 2 | no devices | - |
| fill_4 | 0 | 0 | 4 | 0 | 4 | no devices | - |
| inv_1 | 2 | 1 | 3 | 0 | 3 | proven, 2 nodes, 0.0 s | 1/1 |
| inv_2 | 4 | 2 | 3 | 0 | 3 | proven, 3 nodes, 0.0 s | 1/1 |
| tap_2 | 0 | 0 | 2 | 0 | 2 | no devices | - |
| tie | 4 | 2 | 3 | 0 | 3 | proven, 8 nodes, 0.0 s | 1/1 |
