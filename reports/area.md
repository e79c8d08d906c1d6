# Area against sky130_fd_sc_hd

Written by `evlas report area`. evlas d7t: 2.38 um rows, 0.46 um sites; sky130_fd_sc_hd: 2.72 um rows, 0.46 um sites (sizes from the kit's .mag FIXED_BBOX).

| evlas cell | sites | area um^2 | fingers | hd cell | hd sites | hd area um^2 | ratio |
|---|---|---|---|---|---|---|---|
| buf_2 | 4 | 4.379 | 6 | buf_2 | 4 | 5.005 | 0.87 |
| buf_4 | 6 | 6.569 | 10 | buf_4 | 6 | 7.507 | 0.88 |
| dcvs_and2 | 8 | 8.758 | 6 | and2_1 | 5 | 6.256 | 1.40 |
| dcvs_maj3 | 16 | 17.517 | 12 | maj3_1 | 8 | 10.010 | 1.75 |
| dcvs_xor2 | 16 | 17.517 | 10 | xor2_1 | 7 | 8.758 | 2.00 |
| dcvs_xor3 | 23 | 25.180 | 12 | xor3_1 | 19 | 23.773 | 1.06 |
| decap_3 | 3 | 3.284 | 2 | decap_3 | 3 | 3.754 | 0.88 |
| fill_1 | 1 | 1.095 | 0 | fill_1 | 1 | 1.251 | 0.87 |
| fill_2 | 2 | 2.190 | 0 | fill_2 | 2 | 2.502 | 0.87 |
| fill_4 | 4 | 4.379 | 0 | fill_4 | 4 | 5.005 | 0.87 |
| htbl_th1 | 48 | 52.550 | 38 | - | - | - | - |
| htbl_th2 | 42 | 45.982 | 38 | - | - | - | - |
| htbl_th3 | 42 | 45.982 | 38 | - | - | - | - |
| htbl_th4 | 42 | 45.982 | 38 | - | - | - | - |
| htbl_th5 | 42 | 45.982 | 38 | - | - | - | - |
| htbl_th6 | 42 | 45.982 | 38 | - | - | - | - |
| htbl_th7 | 46 | 50.361 | 38 | - | - | - | - |
| htbl_y0 | 14 | 15.327 | 14 | a221oi_1 | 7 | 8.758 | 1.75 |
| htbl_y1 | 4 | 4.379 | 6 | a21oi_1 | 4 | 5.005 | 0.87 |
| htbl_y2 | 3 | 3.284 | 2 | inv_1 | 3 | 3.754 | 0.88 |
| inv_1 | 3 | 3.284 | 2 | inv_1 | 3 | 3.754 | 0.88 |
| inv_2 | 3 | 3.284 | 4 | inv_2 | 3 | 3.754 | 0.88 |
| tap_2 | 2 | 2.190 | 0 | tapvpwrvgnd_1 | 1 | 1.251 | 1.75 |
| tie | 3 | 3.284 | 4 | conb_1 | 3 | 3.754 | 0.88 |

7/3 counter (sum of cell areas, no routing): evlas hybrid (htbl_th1..7 + htbl_y0, y1, y2) 355.8 um^2, 288 transistors; four sky130_fd_sc_hd__fa_1 80.1 um^2, 112 transistors; ratio 4.44.
