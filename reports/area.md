# Area against sky130_fd_sc_hd

Written by `evlas report area`. evlas d7t: 2.38 um rows, 0.46 um sites; sky130_fd_sc_hd: 2.72 um rows, 0.46 um sites (sizes from the kit's .mag FIXED_BBOX).

| evlas cell | sites | area um^2 | fingers | hd cell | hd sites | hd area um^2 | ratio |
|---|---|---|---|---|---|---|---|
| buf_2 | 4 | 4.379 | 6 | buf_2 | 4 | 5.005 | 0.87 |
| buf_4 | 6 | 6.569 | 10 | buf_4 | 6 | 7.507 | 0.88 |
| decap_3 | 3 | 3.284 | 2 | decap_3 | 3 | 3.754 | 0.88 |
| fill_1 | 1 | 1.095 | 0 | fill_1 | 1 | 1.251 | 0.87 |
| fill_2 | 2 | 2.190 | 0 | fill_2 | 2 | 2.502 | 0.87 |
| fill_4 | 4 | 4.379 | 0 | fill_4 | 4 | 5.005 | 0.87 |
| inv_1 | 3 | 3.284 | 2 | inv_1 | 3 | 3.754 | 0.88 |
| inv_2 | 3 | 3.284 | 4 | inv_2 | 3 | 3.754 | 0.88 |
| tap_2 | 2 | 2.190 | 0 | tapvpwrvgnd_1 | 1 | 1.251 | 1.75 |
| tie | 3 | 3.284 | 4 | conb_1 | 3 | 3.754 | 0.88 |
