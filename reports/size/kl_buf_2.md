# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 51 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.3725 | 1.034 | 0.900 | 0.889 |
| 1 | wn_in 0.56->0.66, wn_out 0.56->0.66, wp_in 0.86->0.96, wp_out 0.86->0.96 | 0.66 | 0.96 | 0.66 | 0.96 | 2.3532 | 0.990 | 0.949 | 0.889 |
| 2 | wn_out 0.66->0.76, wp_in 0.96->1.01, wp_out 0.96->1.06 | 0.66 | 1.01 | 0.76 | 1.06 | 2.3360 | 0.964 | 0.966 | 0.889 |
| 3 | wn_out 0.76->0.71 | 0.66 | 1.01 | 0.71 | 1.06 | 2.3305 | 0.962 | 0.960 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 99.8 / 104.7 | 0.953 | 31.2 / 31.3 | 0.995 | 17.76 / 18.85 | 0.942 |
| typ | 23.4 | 117.3 / 122.0 | 0.962 | 58.2 / 56.8 | 1.025 | 27.63 / 28.78 | 0.960 |
| slow | 10 | 137.5 / 144.8 | 0.950 | 47.9 / 48.5 | 0.988 | 14.32 / 15.23 | 0.940 |
| slow | 23.4 | 166.0 / 172.9 | 0.960 | 90.2 / 88.2 | 1.023 | 22.31 / 23.27 | 0.959 |
