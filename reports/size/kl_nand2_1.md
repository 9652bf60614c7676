# kl_nand2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_nand2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_nand2_1` (seed 1, 27 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.6050 | 1.253 | 0.926 | 0.889 |
| 1 | wn 0.56->0.66 | 0.66 | 0.86 | 2.4381 | 1.079 | 0.940 | 0.889 |
| 2 | wn 0.66->0.76 | 0.76 | 0.86 | 2.3335 | 0.963 | 0.962 | 0.889 |
| 3 | wn 0.76->0.86, wp 0.86->0.96 | 0.86 | 0.96 | 2.3059 | 0.923 | 0.987 | 0.889 |
| 4 | wn 0.86->0.89, wp 0.96->1.06 | 0.89 | 1.06 | 2.2769 | 0.885 | 1.005 | 0.889 |

Final, ours / sg13g2_nand2_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 86.0 / 97.1 | 0.885 | 61.6 / 71.5 | 0.861 | 7.31 / 7.27 | 1.005 |
| typ | 23.4 | 130.6 / 152.1 | 0.858 | 114.5 / 140.9 | 0.812 | 12.19 / 12.15 | 1.003 |
| slow | 10 | 121.0 / 140.3 | 0.863 | 91.6 / 113.3 | 0.809 | 5.89 / 5.86 | 1.005 |
| slow | 23.4 | 194.9 / 231.4 | 0.842 | 188.0 / 232.8 | 0.808 | 9.84 / 9.81 | 1.003 |
