# kl_inv_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_4` (seed 1, 26 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.4338 | 1.100 | 0.889 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4071 | 1.065 | 0.906 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.3725 | 1.009 | 0.949 | 0.889 |
| 3 | wn 0.66->0.76, wp 1.06->1.16 | 0.76 | 1.16 | 2.3622 | 0.978 | 0.991 | 0.889 |
| 4 | wp 1.16->1.23 | 0.76 | 1.23 | 2.3471 | 0.955 | 1.006 | 0.889 |

Final, ours / sg13g2_inv_4: area 9.68 / 10.89 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 44.7 / 47.2 | 0.948 | 32.2 / 33.4 | 0.966 | 21.56 / 21.43 | 1.006 |
| typ | 23.4 | 59.7 / 62.9 | 0.950 | 41.6 / 43.0 | 0.966 | 31.30 / 31.20 | 1.003 |
| slow | 10 | 60.2 / 63.3 | 0.950 | 37.3 / 38.5 | 0.970 | 17.06 / 17.01 | 1.003 |
| slow | 23.4 | 77.8 / 81.5 | 0.955 | 49.4 / 52.2 | 0.947 | 25.10 / 25.07 | 1.001 |
