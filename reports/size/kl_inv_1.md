# kl_inv_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_1` (seed 1, 30 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5641 | 1.193 | 0.964 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4819 | 1.107 | 0.971 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.4189 | 1.035 | 0.989 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3801 | 0.987 | 1.009 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3592 | 0.961 | 1.019 | 0.889 |
| 5 | wn 0.76->0.71 | 0.71 | 1.23 | 2.3532 | 0.959 | 1.010 | 0.889 |

Final, ours / sg13g2_inv_1: area 4.84 / 5.44 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 74.9 / 78.1 | 0.959 | 52.5 / 55.3 | 0.950 | 11.21 / 11.10 | 1.010 |
| typ | 23.4 | 109.3 / 115.4 | 0.946 | 93.9 / 101.9 | 0.922 | 20.97 / 20.85 | 1.005 |
| slow | 10 | 97.0 / 101.1 | 0.959 | 70.5 / 75.8 | 0.931 | 9.07 / 8.99 | 1.010 |
| slow | 23.4 | 149.9 / 159.5 | 0.940 | 143.3 / 156.4 | 0.916 | 16.98 / 16.89 | 1.005 |
