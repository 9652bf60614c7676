# kl_inv_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_4` (seed 1, 23 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4761 | 1.111 | 0.953 | 0.889 |
| 1 | wn 0.56->0.66, wp 0.86->0.96 | 0.66 | 0.96 | 2.4407 | 1.064 | 0.975 | 0.889 |
| 2 | wp 0.96->1.06 | 0.66 | 1.06 | 2.4013 | 1.019 | 0.987 | 0.889 |

Final, ours / sg13g2_inv_4: area 9.68 / 10.89 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 47.8 / 47.2 | 1.015 | 33.9 / 33.4 | 1.015 | 12.25 / 12.57 | 0.974 |
| typ | 23.4 | 64.1 / 62.9 | 1.019 | 43.8 / 43.0 | 1.018 | 22.04 / 22.35 | 0.986 |
| slow | 10 | 64.1 / 63.3 | 1.012 | 38.9 / 38.5 | 1.012 | 9.88 / 10.12 | 0.977 |
| slow | 23.4 | 82.8 / 81.5 | 1.016 | 53.7 / 52.2 | 1.030 | 17.95 / 18.19 | 0.987 |
