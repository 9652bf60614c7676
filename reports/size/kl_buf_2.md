# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 66 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.4055 | 1.057 | 0.920 | 0.889 |
| 1 | wn_in 0.56->0.66, wn_out 0.56->0.66, wp_in 0.86->0.96, wp_out 0.86->0.96 | 0.66 | 0.96 | 0.66 | 0.96 | 2.3778 | 1.009 | 0.960 | 0.889 |
| 2 | wn_in 0.66->0.76, wn_out 0.66->0.76, wp_in 0.96->1.06, wp_out 0.96->1.06 | 0.76 | 1.06 | 0.76 | 1.06 | 2.3344 | 0.955 | 0.982 | 0.889 |
| 3 | wp_in 1.06->1.11 | 0.76 | 1.11 | 0.76 | 1.06 | 2.3205 | 0.940 | 0.983 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 98.3 / 104.7 | 0.939 | 31.0 / 31.3 | 0.991 | 16.23 / 16.66 | 0.975 |
| typ | 23.4 | 114.7 / 122.0 | 0.940 | 58.2 / 56.8 | 1.024 | 26.12 / 26.58 | 0.983 |
| slow | 10 | 135.2 / 144.8 | 0.933 | 47.6 / 48.5 | 0.981 | 13.15 / 13.52 | 0.973 |
| slow | 23.4 | 161.9 / 172.9 | 0.936 | 90.1 / 88.2 | 1.022 | 21.15 / 21.56 | 0.981 |
