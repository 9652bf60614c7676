# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 25 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.76 | 1.16 | 2.4637 | 1.206 | 0.960 | 0.778 |
| 1 | wp_in 0.86->0.96 | 0.56 | 0.96 | 0.76 | 1.16 | 2.4000 | 1.140 | 0.964 | 0.778 |
| 2 | wn_in 0.56->0.66, wp_in 0.96->1.06 | 0.66 | 1.06 | 0.76 | 1.16 | 2.3665 | 1.100 | 0.977 | 0.778 |
| 3 | wp_in 1.06->1.16 | 0.66 | 1.16 | 0.76 | 1.16 | 2.3247 | 1.056 | 0.981 | 0.778 |
| 4 | wn_in 0.66->0.76, wp_in 1.16->1.23 | 0.76 | 1.23 | 0.76 | 1.16 | 2.3071 | 1.035 | 0.990 | 0.778 |
| 5 | wn_in 0.76->0.71 | 0.71 | 1.23 | 0.76 | 1.16 | 2.3035 | 1.032 | 0.987 | 0.778 |

Final, ours / sg13g2_buf_4: area 11.29 / 14.52 um2 (0.778).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 107.7 / 104.3 | 1.032 | 25.8 / 25.3 | 1.018 | 25.47 / 25.92 | 0.983 |
| typ | 23.4 | 118.5 / 115.6 | 1.025 | 37.0 / 37.1 | 0.999 | 35.43 / 35.90 | 0.987 |
| slow | 10 | 148.0 / 143.9 | 1.028 | 40.4 / 39.4 | 1.025 | 20.46 / 20.83 | 0.982 |
| slow | 23.4 | 165.3 / 161.6 | 1.023 | 57.7 / 57.7 | 1.000 | 28.57 / 28.95 | 0.987 |
