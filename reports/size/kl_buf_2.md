# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 15 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.81 | 1.23 | 2.3865 | 1.012 | 0.971 | 0.889 |
| 1 | wn_in 0.56->0.66, wp_in 0.86->0.96 | 0.66 | 0.96 | 0.81 | 1.23 | 2.3599 | 0.978 | 0.985 | 0.889 |
| 2 | wp_in 0.96->1.01 | 0.66 | 1.01 | 0.81 | 1.23 | 2.3433 | 0.960 | 0.988 | 0.889 |
| 3 | wn_in 0.66->0.61 | 0.61 | 1.01 | 0.81 | 1.23 | 2.3398 | 0.960 | 0.983 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.1 / 104.7 | 0.956 | 29.3 / 31.3 | 0.936 | 18.39 / 18.85 | 0.975 |
| typ | 23.4 | 117.0 / 122.0 | 0.960 | 52.3 / 56.8 | 0.921 | 28.28 / 28.78 | 0.983 |
| slow | 10 | 137.4 / 144.8 | 0.949 | 45.3 / 48.5 | 0.934 | 14.83 / 15.23 | 0.973 |
| slow | 23.4 | 164.4 / 172.9 | 0.951 | 81.2 / 88.2 | 0.921 | 22.84 / 23.27 | 0.982 |
