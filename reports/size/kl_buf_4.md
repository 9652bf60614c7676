# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 13 candidates laid out, extracted and simulated).

| step | move | nf_in | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 2 | 0.3 | 0.56 | 0.76 | 1.16 | 2.4781 | 1.104 | 0.971 | 0.889 |
| 1 | wn_in 0.3->0.37, wp_in 0.56->0.66 | 2 | 0.37 | 0.66 | 0.76 | 1.16 | 2.3882 | 1.007 | 0.985 | 0.889 |

Final, ours / sg13g2_buf_4: area 12.90 / 14.52 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 104.0 / 104.3 | 0.997 | 25.4 / 25.3 | 1.003 | 25.40 / 25.92 | 0.980 |
| typ | 23.4 | 115.1 / 115.6 | 0.996 | 36.7 / 37.1 | 0.989 | 35.37 / 35.90 | 0.985 |
| slow | 10 | 144.9 / 143.9 | 1.007 | 39.9 / 39.4 | 1.013 | 20.39 / 20.83 | 0.979 |
| slow | 23.4 | 162.3 / 161.6 | 1.004 | 57.5 / 57.7 | 0.995 | 28.51 / 28.95 | 0.985 |
