# kl_inv_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_1` (seed 1, 30 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5611 | 1.191 | 0.962 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4797 | 1.106 | 0.969 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.4149 | 1.033 | 0.986 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3744 | 0.984 | 1.003 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3536 | 0.959 | 1.012 | 0.889 |
| 5 | wn 0.76->0.71 | 0.71 | 1.23 | 2.3474 | 0.957 | 1.004 | 0.889 |

Final, ours / sg13g2_inv_1: area 4.84 / 5.44 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 74.7 / 78.1 | 0.956 | 52.4 / 55.3 | 0.947 | 11.14 / 11.10 | 1.004 |
| typ | 23.4 | 109.1 / 115.4 | 0.945 | 93.8 / 101.9 | 0.920 | 20.89 / 20.85 | 1.002 |
| slow | 10 | 96.7 / 101.1 | 0.957 | 70.3 / 75.8 | 0.928 | 9.02 / 8.99 | 1.003 |
| slow | 23.4 | 149.6 / 159.5 | 0.938 | 142.9 / 156.4 | 0.914 | 16.92 / 16.89 | 1.002 |
