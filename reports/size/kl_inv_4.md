# kl_inv_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_4` (seed 1, 27 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4282 | 1.097 | 0.884 | 0.889 |
| 1 | wn 0.56->0.66, wp 0.86->0.96 | 0.66 | 0.96 | 2.4015 | 1.051 | 0.924 | 0.889 |
| 2 | wp 0.96->1.06 | 0.66 | 1.06 | 2.3665 | 1.006 | 0.944 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3621 | 0.978 | 0.991 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3376 | 0.951 | 0.995 | 0.889 |

Final, ours / sg13g2_inv_4: area 9.68 / 10.89 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 44.4 / 47.2 | 0.941 | 32.0 / 33.4 | 0.960 | 21.32 / 21.43 | 0.995 |
| typ | 23.4 | 59.4 / 62.9 | 0.945 | 41.4 / 43.0 | 0.963 | 31.05 / 31.20 | 0.995 |
| slow | 10 | 59.7 / 63.3 | 0.943 | 37.1 / 38.5 | 0.964 | 16.86 / 17.01 | 0.991 |
| slow | 23.4 | 77.5 / 81.5 | 0.951 | 49.1 / 52.2 | 0.942 | 24.90 / 25.07 | 0.993 |
