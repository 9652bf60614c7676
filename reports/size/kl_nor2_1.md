# kl_nor2_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_nor2_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_nor2_1` (seed 1, 20 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5799 | 1.221 | 0.940 | 0.889 |
| 1 | wn 0.56->0.51, wp 0.86->0.96 | 0.51 | 0.96 | 2.4736 | 1.111 | 0.946 | 0.889 |
| 2 | wp 0.96->1.06 | 0.51 | 1.06 | 2.3946 | 1.026 | 0.958 | 0.889 |
| 3 | wp 1.06->1.16 | 0.51 | 1.16 | 2.3284 | 0.958 | 0.964 | 0.889 |
| 4 | wp 1.16->1.23 | 0.51 | 1.23 | 2.2972 | 0.922 | 0.972 | 0.889 |

Final, ours / sg13g2_nor2_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 106.4 / 115.4 | 0.922 | 91.9 / 102.0 | 0.901 | 6.92 / 7.26 | 0.953 |
| typ | 23.4 | 176.9 / 192.9 | 0.917 | 187.4 / 207.9 | 0.902 | 11.79 / 12.14 | 0.972 |
| slow | 10 | 153.2 / 167.4 | 0.915 | 139.1 / 156.5 | 0.889 | 5.59 / 5.85 | 0.955 |
| slow | 23.4 | 264.0 / 289.3 | 0.912 | 291.0 / 322.9 | 0.901 | 9.53 / 9.80 | 0.972 |
