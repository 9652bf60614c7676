# kl_nand2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_nand2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_nand2_1` (seed 1, 27 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.6164 | 1.261 | 0.932 | 0.889 |
| 1 | wn 0.56->0.66 | 0.66 | 0.86 | 2.4484 | 1.086 | 0.947 | 0.889 |
| 2 | wn 0.66->0.76 | 0.76 | 0.86 | 2.3390 | 0.970 | 0.961 | 0.889 |
| 3 | wn 0.76->0.86, wp 0.86->0.96 | 0.86 | 0.96 | 2.3111 | 0.929 | 0.986 | 0.889 |
| 4 | wn 0.86->0.89, wp 0.96->1.06 | 0.89 | 1.06 | 2.2816 | 0.890 | 1.005 | 0.889 |

Final, ours / sg13g2_nand2_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 86.5 / 97.1 | 0.890 | 61.8 / 71.5 | 0.864 | 7.31 / 7.27 | 1.005 |
| typ | 23.4 | 131.1 / 152.1 | 0.862 | 114.8 / 140.9 | 0.815 | 12.19 / 12.15 | 1.003 |
| slow | 10 | 121.9 / 140.3 | 0.869 | 92.1 / 113.3 | 0.813 | 5.89 / 5.86 | 1.004 |
| slow | 23.4 | 195.9 / 231.4 | 0.846 | 188.5 / 232.8 | 0.810 | 9.84 / 9.81 | 1.003 |
