# kl_dxor2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_xor2_1 + sg13g2_xnor2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_dxor2_1` (seed 1, 21 candidates laid out, extracted and simulated).

| step | move | wn_inv | wp_inv | wn_tg | wp_tg | wp_pu | wn_nand | wp_nand | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 3.1791 | 1.396 | 1.010 | 1.278 |
| 1 | wp_inv 0.42->0.32 | 0.42 | 0.32 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 3.1790 | 1.398 | 1.007 | 1.278 |

Final, ours / sg13g2_xor2_1 + sg13g2_xnor2_1: area 37.09 / 29.03 um2 (1.278).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 206.5 / 154.7 | 1.335 | 127.9 / 112.4 | 1.139 | 33.88 / 33.79 | 1.003 |
| typ | 23.4 | 307.5 / 232.6 | 1.322 | 266.9 / 219.6 | 1.216 | 53.30 / 53.20 | 1.002 |
| slow | 10 | 316.1 / 226.2 | 1.398 | 204.3 / 173.6 | 1.177 | 27.48 / 27.29 | 1.007 |
| slow | 23.4 | 486.9 / 348.4 | 1.397 | 428.7 / 340.6 | 1.259 | 43.18 / 42.95 | 1.005 |
