# kl_inv_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_2` (seed 1, 26 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4992 | 1.142 | 0.936 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4457 | 1.083 | 0.948 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.3989 | 1.022 | 0.976 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3731 | 0.983 | 1.003 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3563 | 0.959 | 1.017 | 0.889 |

Final, ours / sg13g2_inv_2: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 56.3 / 59.1 | 0.953 | 39.4 / 40.9 | 0.963 | 14.46 / 14.23 | 1.017 |
| typ | 23.4 | 78.4 / 81.9 | 0.957 | 56.0 / 59.5 | 0.941 | 24.24 / 24.00 | 1.010 |
| slow | 10 | 73.9 / 77.1 | 0.959 | 46.0 / 48.3 | 0.951 | 11.57 / 11.40 | 1.015 |
| slow | 23.4 | 101.5 / 106.7 | 0.951 | 76.7 / 83.1 | 0.923 | 19.56 / 19.38 | 1.009 |
