# kl_inv_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_inv_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_inv_1` (seed 1, 28 candidates laid out, extracted and simulated).

| step | move | wn | wp | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 2.5738 | 1.193 | 0.983 | 0.889 |
| 1 | wp 0.86->0.96 | 0.56 | 0.96 | 2.4898 | 1.107 | 0.987 | 0.889 |
| 2 | wn 0.56->0.66, wp 0.96->1.06 | 0.66 | 1.06 | 2.4220 | 1.035 | 0.996 | 0.889 |
| 3 | wp 1.06->1.16 | 0.66 | 1.16 | 2.3841 | 0.996 | 0.999 | 0.889 |

Final, ours / sg13g2_inv_1: area 4.84 / 5.44 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 76.9 / 78.1 | 0.985 | 54.2 / 55.3 | 0.979 | 8.85 / 8.87 | 0.998 |
| typ | 23.4 | 112.9 / 115.5 | 0.978 | 98.7 / 101.9 | 0.968 | 18.60 / 18.62 | 0.999 |
| slow | 10 | 100.7 / 101.1 | 0.996 | 73.5 / 75.8 | 0.970 | 7.23 / 7.24 | 0.998 |
| slow | 23.4 | 156.9 / 159.5 | 0.984 | 151.1 / 156.4 | 0.966 | 15.13 / 15.15 | 0.999 |
