# kl_dxor2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_xor2_1 + sg13g2_xnor2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_dxor2_1` (seed 1, 21 candidates laid out, extracted and simulated).

| step | move | wn_inv | wp_inv | wn_tg | wp_tg | wp_pu | wn_nand | wp_nand | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 3.1752 | 1.392 | 1.012 | 1.278 |
| 1 | wn_nand 0.42->0.52 | 0.42 | 0.42 | 0.42 | 0.42 | 0.42 | 0.52 | 0.42 | 3.0803 | 1.285 | 1.035 | 1.278 |

Final, ours / sg13g2_xor2_1 + sg13g2_xnor2_1: area 37.09 / 29.03 um2 (1.278).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 192.6 / 154.7 | 1.245 | 128.7 / 112.4 | 1.145 | 34.81 / 33.79 | 1.030 |
| typ | 23.4 | 275.9 / 232.6 | 1.186 | 267.7 / 219.6 | 1.219 | 54.24 / 53.20 | 1.020 |
| slow | 10 | 290.7 / 226.2 | 1.285 | 201.8 / 173.6 | 1.163 | 28.23 / 27.29 | 1.035 |
| slow | 23.4 | 426.4 / 348.4 | 1.224 | 419.8 / 340.6 | 1.233 | 43.94 / 42.95 | 1.023 |
