# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 60 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5436 | 1.191 | 0.928 | 0.889 |
| 1 | wn_in 0.36->0.46, wn_out 0.56->0.66, wp_in 0.56->0.66, wp_out 0.86->0.96 | 0.46 | 0.66 | 0.66 | 0.96 | 2.4866 | 1.112 | 0.971 | 0.889 |
| 2 | wn_in 0.46->0.56, wn_out 0.66->0.76, wp_in 0.66->0.76, wp_out 0.96->1.06 | 0.56 | 0.76 | 0.76 | 1.06 | 2.4105 | 1.025 | 0.994 | 0.889 |
| 3 | wn_out 0.76->0.86, wp_in 0.76->0.86, wp_out 1.06->1.16 | 0.56 | 0.86 | 0.86 | 1.16 | 2.3944 | 0.998 | 1.016 | 0.889 |
| 4 | wn_out 0.86->0.76 | 0.56 | 0.86 | 0.76 | 1.16 | 2.3716 | 0.983 | 0.999 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 103.0 / 104.8 | 0.983 | 48.3 / 50.3 | 0.960 | 14.76 / 14.78 | 0.999 |
| typ | 23.4 | 139.2 / 142.3 | 0.978 | 99.5 / 103.4 | 0.963 | 24.53 / 24.56 | 0.999 |
| slow | 10 | 145.0 / 147.7 | 0.981 | 74.9 / 78.1 | 0.959 | 11.94 / 11.96 | 0.998 |
| slow | 23.4 | 201.5 / 206.4 | 0.976 | 154.5 / 160.5 | 0.962 | 19.84 / 19.87 | 0.999 |
