# kl_dxor2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_xor2_1 + sg13g2_xnor2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_dxor2_1` (seed 1, 90 candidates laid out, extracted and simulated).

| step | move | wn_inv | wp_inv | wn_tg | wp_tg | wp_pu | wn_nand | wp_nand | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 3.1752 | 1.392 | 1.012 | 1.278 |
| 1 | wn_nand 0.42->0.52 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.52 | 0.42 | 3.0803 | 1.285 | 1.035 | 1.278 |
| 2 | wp_inv 0.42->0.32 | 0.42 | 0.32 | 0.42 | 0.42 | 0.42 | 0.52 | 0.42 | 3.0800 | 1.287 | 1.031 | 1.278 |
| 3 | wn_nand 0.52->0.57, wp_inv 0.32->0.37 | 0.42 | 0.37 | 0.42 | 0.42 | 0.42 | 0.57 | 0.42 | 3.0389 | 1.241 | 1.040 | 1.278 |

Final, ours / sg13g2_xor2_1 + sg13g2_xnor2_1: area 37.09 / 29.03 um2 (1.278).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 186.9 / 154.7 | 1.209 | 129.8 / 112.4 | 1.155 | 34.99 / 33.79 | 1.035 |
| typ | 23.4 | 277.5 / 232.6 | 1.193 | 268.7 / 219.6 | 1.224 | 54.42 / 53.20 | 1.023 |
| slow | 10 | 280.8 / 226.2 | 1.241 | 203.5 / 173.6 | 1.172 | 28.37 / 27.29 | 1.040 |
| slow | 23.4 | 421.5 / 348.4 | 1.210 | 421.5 / 340.6 | 1.238 | 44.09 / 42.95 | 1.027 |
