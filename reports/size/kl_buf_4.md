# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 13 candidates laid out, extracted and simulated).

| step | move | nf_in | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 2 | 0.3 | 0.56 | 0.81 | 1.23 | 2.4978 | 1.115 | 0.988 | 0.889 |
| 1 | wn_in 0.3->0.37, wp_in 0.56->0.66 | 2 | 0.37 | 0.66 | 0.81 | 1.23 | 2.3976 | 1.011 | 0.996 | 0.889 |

Final, ours / sg13g2_buf_4: area 12.90 / 14.52 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 104.4 / 104.3 | 1.001 | 25.2 / 25.3 | 0.997 | 25.79 / 25.92 | 0.995 |
| typ | 23.4 | 115.1 / 115.6 | 0.996 | 35.8 / 37.1 | 0.966 | 35.76 / 35.90 | 0.996 |
| slow | 10 | 145.5 / 143.9 | 1.011 | 39.8 / 39.4 | 1.010 | 20.67 / 20.83 | 0.993 |
| slow | 23.4 | 162.3 / 161.6 | 1.005 | 56.2 / 57.7 | 0.974 | 28.80 / 28.95 | 0.995 |
