# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 15 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.76 | 1.16 | 2.3858 | 1.014 | 0.965 | 0.889 |
| 1 | wn_in 0.56->0.66, wp_in 0.86->0.96 | 0.66 | 0.96 | 0.76 | 1.16 | 2.3648 | 0.986 | 0.979 | 0.889 |
| 2 | wp_in 0.96->1.01 | 0.66 | 1.01 | 0.76 | 1.16 | 2.3371 | 0.960 | 0.976 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.5 / 104.7 | 0.960 | 29.8 / 31.3 | 0.953 | 18.20 / 18.85 | 0.965 |
| typ | 23.4 | 117.1 / 122.0 | 0.960 | 54.4 / 56.8 | 0.958 | 28.09 / 28.78 | 0.976 |
| slow | 10 | 138.2 / 144.8 | 0.955 | 45.9 / 48.5 | 0.946 | 14.67 / 15.23 | 0.963 |
| slow | 23.4 | 165.2 / 172.9 | 0.955 | 84.3 / 88.2 | 0.956 | 22.68 / 23.27 | 0.975 |
