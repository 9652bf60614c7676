# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 73 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5564 | 1.201 | 0.934 | 0.889 |
| 1 | wn_in 0.36->0.46, wn_out 0.56->0.66, wp_in 0.56->0.66, wp_out 0.86->0.96 | 0.46 | 0.66 | 0.66 | 0.96 | 2.4624 | 1.094 | 0.958 | 0.889 |
| 2 | wn_in 0.46->0.56, wn_out 0.66->0.76, wp_in 0.66->0.76, wp_out 0.96->1.06 | 0.56 | 0.76 | 0.76 | 1.06 | 2.3985 | 1.016 | 0.987 | 0.889 |
| 3 | wn_out 0.76->0.86, wp_in 0.76->0.86, wp_out 1.06->1.16 | 0.56 | 0.86 | 0.86 | 1.16 | 2.3869 | 0.993 | 1.010 | 0.889 |
| 4 | wn_out 0.86->0.76 | 0.56 | 0.86 | 0.76 | 1.16 | 2.3693 | 0.981 | 0.998 | 0.889 |
| 5 | wn_out 0.76->0.81, wp_out 1.16->1.21 | 0.56 | 0.86 | 0.81 | 1.21 | 2.3684 | 0.976 | 1.006 | 0.889 |
| 6 | wp_out 1.21->1.23 | 0.56 | 0.86 | 0.81 | 1.23 | 2.3656 | 0.973 | 1.008 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 101.9 / 104.8 | 0.973 | 46.2 / 50.3 | 0.919 | 14.90 / 14.78 | 1.008 |
| typ | 23.4 | 136.1 / 142.3 | 0.957 | 94.6 / 103.4 | 0.915 | 24.68 / 24.56 | 1.005 |
| slow | 10 | 143.0 / 147.7 | 0.968 | 71.7 / 78.1 | 0.918 | 12.05 / 11.96 | 1.007 |
| slow | 23.4 | 196.7 / 206.4 | 0.953 | 146.9 / 160.5 | 0.915 | 19.96 / 19.87 | 1.005 |
