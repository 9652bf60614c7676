# kl_inv_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_2` (seed 1, 26 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4963 | 1.140 | 0.934 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4430 | 1.081 | 0.945 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.3942 | 1.020 | 0.971 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3685 | 0.981 | 0.998 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3494 | 0.956 | 1.010 | 0.889 |

Final, ours / sg13g2_inv_2: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 56.1 / 59.1 | 0.950 | 39.3 / 40.9 | 0.960 | 14.36 / 14.23 | 1.010 |
| typ | 23.4 | 78.2 / 81.9 | 0.955 | 55.9 / 59.5 | 0.939 | 24.14 / 24.00 | 1.006 |
| slow | 10 | 73.7 / 77.1 | 0.956 | 45.8 / 48.3 | 0.947 | 11.49 / 11.40 | 1.008 |
| slow | 23.4 | 101.2 / 106.7 | 0.949 | 76.5 / 83.1 | 0.920 | 19.48 / 19.38 | 1.005 |
