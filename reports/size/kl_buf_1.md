# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 101 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5499 | 1.191 | 0.941 | 0.889 |
| 1 | wn_in 0.36->0.46, wn_out 0.56->0.66, wp_in 0.56->0.66, wp_out 0.86->0.96 | 0.46 | 0.66 | 0.66 | 0.96 | 2.4593 | 1.090 | 0.962 | 0.889 |
| 2 | wn_in 0.46->0.56, wn_out 0.66->0.76, wp_in 0.66->0.76, wp_out 0.96->1.06 | 0.56 | 0.76 | 0.76 | 1.06 | 2.4204 | 1.031 | 1.001 | 0.889 |
| 3 | wn_out 0.76->0.66, wp_in 0.76->0.86 | 0.56 | 0.86 | 0.66 | 1.06 | 2.3856 | 1.008 | 0.978 | 0.889 |
| 4 | wn_in 0.56->0.66, wp_in 0.86->0.96 | 0.66 | 0.96 | 0.66 | 1.06 | 2.3709 | 0.989 | 0.985 | 0.889 |
| 5 | wn_in 0.66->0.76, wn_out 0.66->0.76, wp_in 0.96->1.06, wp_out 1.06->1.16 | 0.76 | 1.06 | 0.76 | 1.16 | 2.3519 | 0.950 | 1.027 | 0.889 |
| 6 | wn_in 0.76->0.86, wn_out 0.76->0.86, wp_in 1.06->1.16, wp_out 1.16->1.23 | 0.86 | 1.16 | 0.86 | 1.23 | 2.3278 | 0.909 | 1.061 | 0.889 |
| 7 | wp_in 1.16->1.23 | 0.86 | 1.23 | 0.86 | 1.23 | 2.3171 | 0.896 | 1.064 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 93.6 / 104.8 | 0.893 | 45.8 / 50.3 | 0.911 | 13.70 / 12.87 | 1.064 |
| typ | 23.4 | 127.4 / 142.3 | 0.895 | 94.2 / 103.4 | 0.911 | 23.48 / 22.65 | 1.036 |
| slow | 10 | 131.7 / 147.7 | 0.892 | 70.7 / 78.1 | 0.906 | 11.11 / 10.47 | 1.061 |
| slow | 23.4 | 185.0 / 206.4 | 0.896 | 146.1 / 160.5 | 0.910 | 19.02 / 18.38 | 1.035 |
