# Checks

Magic DRC (full), KLayout sky130A_mr.drc (feol, beol, offgrid) and netgen LVS, written by `evlas check`.

| cell | Magic DRC tapwrap/tworow/array | KLayout tapwrap/tworow/array | LVS |
|---|---|---|---|
| evlas__buf_2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__buf_4 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__dcvs_and2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__dcvs_maj3 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__dcvs_xor2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__dcvs_xor3 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__decap_3 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__fill_1 | 0/0/0 | 0/0/0 | pass (no devices, ports in order, each device matched) |
| evlas__fill_2 | 0/0/0 | 0/0/0 | pass (no devices, ports in order, each device matched) |
| evlas__fill_4 | 0/0/0 | 0/0/0 | pass (no devices, ports in order, each device matched) |
| evlas__htbl_th1 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th3 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th4 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th5 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th6 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_th7 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_y0 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_y1 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__htbl_y2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__inv_1 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__inv_2 | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
| evlas__tap_2 | 0/0/0 | 0/0/0 | pass (no devices, ports in order, each device matched) |
| evlas__tie | 0/0/0 | 0/0/0 | pass (circuits match uniquely, ports in order, each device matched) |
