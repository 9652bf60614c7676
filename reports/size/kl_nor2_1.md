# kl_nor2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_nor2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_nor2_1` (seed 1, 20 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5803 | 1.222 | 0.939 | 0.889 |
| 1 | wn 0.56->0.51, wp 0.86->0.96 | 0.51 | 0.96 | 2.4714 | 1.112 | 0.942 | 0.889 |
| 2 | wp 0.96->1.06 | 0.51 | 1.06 | 2.3927 | 1.027 | 0.954 | 0.889 |
| 3 | wp 1.06->1.16 | 0.51 | 1.16 | 2.3306 | 0.959 | 0.966 | 0.889 |
| 4 | wp 1.16->1.23 | 0.51 | 1.23 | 2.2996 | 0.924 | 0.974 | 0.889 |

Final, ours / sg13g2_nor2_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 106.6 / 115.4 | 0.924 | 91.7 / 102.0 | 0.900 | 6.94 / 7.26 | 0.956 |
| typ | 23.4 | 177.1 / 192.9 | 0.918 | 187.3 / 207.9 | 0.901 | 11.81 / 12.14 | 0.973 |
| slow | 10 | 153.5 / 167.4 | 0.917 | 138.9 / 156.5 | 0.888 | 5.60 / 5.85 | 0.957 |
| slow | 23.4 | 264.4 / 289.3 | 0.914 | 290.8 / 322.9 | 0.901 | 9.54 / 9.80 | 0.974 |
