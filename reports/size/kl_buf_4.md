# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 13 candidates laid out, extracted and simulated).

| step | move | nf_in | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 2 | 0.3 | 0.56 | 0.76 | 1.16 | 2.4671 | 1.095 | 0.966 | 0.889 |
| 1 | wn_in 0.3->0.37, wp_in 0.56->0.66 | 2 | 0.37 | 0.66 | 0.76 | 1.16 | 2.3752 | 0.998 | 0.977 | 0.889 |

Final, ours / sg13g2_buf_4: area 12.90 / 14.52 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 103.3 / 104.3 | 0.990 | 25.1 / 25.3 | 0.992 | 25.10 / 25.92 | 0.968 |
| typ | 23.4 | 114.3 / 115.6 | 0.989 | 36.4 / 37.1 | 0.982 | 35.07 / 35.90 | 0.977 |
| slow | 10 | 143.6 / 143.9 | 0.998 | 39.5 / 39.4 | 1.004 | 20.14 / 20.83 | 0.967 |
| slow | 23.4 | 161.0 / 161.6 | 0.996 | 57.1 / 57.7 | 0.989 | 28.27 / 28.95 | 0.976 |
