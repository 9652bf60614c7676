# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 15 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.76 | 1.16 | 2.3766 | 1.008 | 0.960 | 0.889 |
| 1 | wn_in 0.56->0.66, wp_in 0.86->0.96 | 0.66 | 0.96 | 0.76 | 1.16 | 2.3475 | 0.973 | 0.972 | 0.889 |
| 2 | wp_in 0.96->1.01 | 0.66 | 1.01 | 0.76 | 1.16 | 2.3327 | 0.957 | 0.975 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.1 / 104.7 | 0.956 | 29.7 / 31.3 | 0.946 | 18.15 / 18.85 | 0.963 |
| typ | 23.4 | 116.7 / 122.0 | 0.957 | 54.2 / 56.8 | 0.954 | 28.04 / 28.78 | 0.975 |
| slow | 10 | 137.6 / 144.8 | 0.950 | 45.6 / 48.5 | 0.940 | 14.64 / 15.23 | 0.961 |
| slow | 23.4 | 164.6 / 172.9 | 0.952 | 84.1 / 88.2 | 0.953 | 22.65 / 23.27 | 0.973 |
