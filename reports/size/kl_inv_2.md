# kl_inv_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_2` (seed 1, 21 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5267 | 1.150 | 0.975 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4694 | 1.090 | 0.981 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.4159 | 1.029 | 0.996 | 0.889 |

Final, ours / sg13g2_inv_2: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 60.5 / 59.1 | 1.024 | 41.7 / 40.9 | 1.020 | 9.81 / 9.90 | 0.991 |
| typ | 23.4 | 83.9 / 81.9 | 1.024 | 61.6 / 59.5 | 1.036 | 19.60 / 19.68 | 0.996 |
| slow | 10 | 78.7 / 77.1 | 1.021 | 49.7 / 48.3 | 1.028 | 7.97 / 8.03 | 0.993 |
| slow | 23.4 | 109.8 / 106.7 | 1.029 | 87.0 / 83.1 | 1.046 | 15.96 / 16.02 | 0.996 |
