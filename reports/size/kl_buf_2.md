# kl_buf_2: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_2 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_2` (seed 1, 15 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.76 | 1.16 | 2.3829 | 1.012 | 0.963 | 0.889 |
| 1 | wp_in 0.86->0.96 | 0.56 | 0.96 | 0.76 | 1.16 | 2.3657 | 0.993 | 0.968 | 0.889 |
| 2 | wn_in 0.56->0.66, wp_in 0.96->1.01 | 0.66 | 1.01 | 0.76 | 1.16 | 2.3399 | 0.963 | 0.977 | 0.889 |

Final, ours / sg13g2_buf_2: area 8.06 / 9.07 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.8 / 104.7 | 0.963 | 29.8 / 31.3 | 0.951 | 18.22 / 18.85 | 0.967 |
| typ | 23.4 | 117.4 / 122.0 | 0.962 | 54.3 / 56.8 | 0.956 | 28.10 / 28.78 | 0.977 |
| slow | 10 | 138.6 / 144.8 | 0.957 | 45.8 / 48.5 | 0.944 | 14.69 / 15.23 | 0.964 |
| slow | 23.4 | 165.6 / 172.9 | 0.958 | 84.2 / 88.2 | 0.955 | 22.69 / 23.27 | 0.975 |
