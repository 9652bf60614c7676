# kl_inv_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_4` (seed 1, 8 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4761 | 1.111 | 0.953 | 0.889 |
| 1 | wp 0.86->0.91 | 0.56 | 0.91 | 2.4543 | 1.085 | 0.962 | 0.889 |

Final, ours / sg13g2_inv_4: area 9.68 / 10.89 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 50.9 / 47.2 | 1.080 | 35.3 / 33.4 | 1.058 | 11.64 / 12.57 | 0.926 |
| typ | 23.4 | 68.2 / 62.9 | 1.085 | 46.2 / 43.0 | 1.075 | 21.45 / 22.35 | 0.960 |
| slow | 10 | 67.6 / 63.3 | 1.068 | 40.3 / 38.5 | 1.048 | 9.43 / 10.12 | 0.932 |
| slow | 23.4 | 87.6 / 81.5 | 1.075 | 58.6 / 52.2 | 1.123 | 17.49 / 18.19 | 0.962 |
