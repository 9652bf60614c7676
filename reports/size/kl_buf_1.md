# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 59 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5436 | 1.191 | 0.928 | 0.889 |
| 1 | wn_in 0.36->0.46, wn_out 0.56->0.66, wp_in 0.56->0.66, wp_out 0.86->0.96 | 0.46 | 0.66 | 0.66 | 0.96 | 2.4556 | 1.090 | 0.954 | 0.889 |
| 2 | wn_in 0.46->0.56, wn_out 0.66->0.76, wp_in 0.66->0.76, wp_out 0.96->1.06 | 0.56 | 0.76 | 0.76 | 1.06 | 2.4207 | 1.031 | 1.002 | 0.889 |
| 3 | wn_out 0.76->0.66, wp_in 0.76->0.86 | 0.56 | 0.86 | 0.66 | 1.06 | 2.3858 | 1.008 | 0.978 | 0.889 |
| 4 | wn_out 0.66->0.76, wp_out 1.06->1.16 | 0.56 | 0.86 | 0.76 | 1.16 | 2.3687 | 0.981 | 0.997 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 102.8 / 104.8 | 0.981 | 48.2 / 50.3 | 0.959 | 14.72 / 14.78 | 0.996 |
| typ | 23.4 | 139.0 / 142.3 | 0.977 | 99.5 / 103.4 | 0.962 | 24.49 / 24.56 | 0.997 |
| slow | 10 | 144.7 / 147.7 | 0.979 | 74.8 / 78.1 | 0.958 | 11.90 / 11.96 | 0.995 |
| slow | 23.4 | 201.2 / 206.4 | 0.975 | 154.4 / 160.5 | 0.962 | 19.80 / 19.87 | 0.997 |
