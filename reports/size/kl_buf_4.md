# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 41 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.3801 | 1.151 | 0.903 | 0.778 |
| 1 | wn_out 0.56->0.61, wp_in 0.86->0.91 | 0.56 | 0.91 | 0.61 | 0.86 | 2.3682 | 1.127 | 0.927 | 0.778 |
| 2 | wn_in 0.56->0.61, wp_in 0.91->0.96 | 0.61 | 0.96 | 0.61 | 0.86 | 2.3258 | 1.090 | 0.917 | 0.778 |
| 3 | wp_in 0.96->1.01 | 0.61 | 1.01 | 0.61 | 0.86 | 2.3025 | 1.066 | 0.918 | 0.778 |

Final, ours / sg13g2_buf_4: area 11.29 / 14.52 um2 (0.778).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 109.9 / 104.3 | 1.053 | 28.4 / 25.3 | 1.123 | 20.23 / 22.93 | 0.882 |
| typ | 23.4 | 122.5 / 115.6 | 1.060 | 44.0 / 37.1 | 1.186 | 30.17 / 32.91 | 0.917 |
| slow | 10 | 151.8 / 143.9 | 1.055 | 44.4 / 39.4 | 1.126 | 16.35 / 18.50 | 0.884 |
| slow | 23.4 | 172.2 / 161.5 | 1.066 | 68.5 / 57.7 | 1.187 | 24.43 / 26.62 | 0.918 |
