# kl_inv_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_2` (seed 1, 26 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5145 | 1.142 | 0.967 | 0.889 |
| 1 | wn 0.56->0.66, wp 0.86->0.96 | 0.66 | 0.96 | 2.4573 | 1.079 | 0.980 | 0.889 |
| 2 | wp 0.96->1.06 | 0.66 | 1.06 | 2.4037 | 1.022 | 0.986 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3700 | 0.983 | 0.997 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3486 | 0.959 | 1.001 | 0.889 |

Final, ours / sg13g2_inv_2: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 56.3 / 59.1 | 0.953 | 39.4 / 40.9 | 0.963 | 9.91 / 9.90 | 1.001 |
| typ | 23.4 | 78.4 / 81.9 | 0.957 | 56.0 / 59.5 | 0.941 | 19.69 / 19.68 | 1.001 |
| slow | 10 | 73.9 / 77.1 | 0.959 | 46.0 / 48.3 | 0.951 | 8.04 / 8.03 | 1.000 |
| slow | 23.4 | 101.5 / 106.7 | 0.951 | 76.7 / 83.1 | 0.923 | 16.03 / 16.02 | 1.001 |
