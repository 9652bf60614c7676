# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 50 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.4055 | 1.057 | 0.920 | 0.889 |
| 1 | wp_in 0.86->0.91 | 0.56 | 0.91 | 0.56 | 0.86 | 2.3833 | 1.037 | 0.916 | 0.889 |
| 2 | wn_in 0.56->0.61, wn_out 0.56->0.61 | 0.61 | 0.91 | 0.61 | 0.86 | 2.3704 | 1.019 | 0.924 | 0.889 |
| 3 | wp_out 0.86->0.91 | 0.61 | 0.91 | 0.61 | 0.91 | 2.3672 | 1.014 | 0.930 | 0.889 |
| 4 | wp_in 0.91->0.96 | 0.61 | 0.96 | 0.61 | 0.91 | 2.3574 | 1.003 | 0.931 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.8 / 104.7 | 0.963 | 34.7 / 31.3 | 1.107 | 14.89 / 16.66 | 0.894 |
| typ | 23.4 | 122.4 / 122.0 | 1.003 | 66.5 / 56.8 | 1.171 | 24.74 / 26.58 | 0.931 |
| slow | 10 | 139.7 / 144.8 | 0.965 | 53.5 / 48.5 | 1.104 | 12.07 / 13.52 | 0.893 |
| slow | 23.4 | 173.3 / 172.9 | 1.002 | 103.1 / 88.2 | 1.168 | 20.04 / 21.56 | 0.930 |
