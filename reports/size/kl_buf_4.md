# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 100 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.4015 | 1.178 | 0.891 | 0.778 |
| 1 | wp_in 0.86->0.96, wp_out 0.86->0.76 | 0.56 | 0.96 | 0.56 | 0.76 | 2.3073 | 1.099 | 0.861 | 0.778 |
| 2 | wn_in 0.56->0.66, wp_in 0.96->1.06 | 0.66 | 1.06 | 0.56 | 0.76 | 2.2410 | 1.028 | 0.871 | 0.778 |
| 3 | wn_in 0.66->0.71, wn_out 0.56->0.61, wp_in 1.06->1.11, wp_out 0.76->0.81 | 0.71 | 1.11 | 0.61 | 0.81 | 2.2386 | 1.013 | 0.896 | 0.778 |
| 4 | wp_out 0.81->0.76 | 0.71 | 1.11 | 0.61 | 0.76 | 2.2279 | 1.008 | 0.884 | 0.778 |
| 5 | wn_out 0.61->0.56, wp_out 0.76->0.71 | 0.71 | 1.11 | 0.56 | 0.71 | 2.2182 | 1.007 | 0.866 | 0.778 |
| 6 | wn_in 0.71->0.76, wn_out 0.56->0.61, wp_in 1.11->1.16, wp_out 0.71->0.76 | 0.76 | 1.16 | 0.61 | 0.76 | 2.2058 | 0.984 | 0.889 | 0.778 |
| 7 | wn_out 0.61->0.56, wp_out 0.76->0.71 | 0.76 | 1.16 | 0.56 | 0.71 | 2.1963 | 0.983 | 0.871 | 0.778 |

Final, ours / sg13g2_buf_4: area 11.29 / 14.52 um2 (0.778).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 100.5 / 104.3 | 0.963 | 27.6 / 25.3 | 1.090 | 21.29 / 25.92 | 0.821 |
| typ | 23.4 | 113.7 / 115.6 | 0.983 | 47.1 / 37.1 | 1.270 | 31.22 / 35.90 | 0.870 |
| slow | 10 | 137.9 / 143.9 | 0.958 | 42.5 / 39.4 | 1.080 | 17.16 / 20.83 | 0.824 |
| slow | 23.4 | 158.7 / 161.6 | 0.982 | 73.1 / 57.7 | 1.267 | 25.21 / 28.95 | 0.871 |
