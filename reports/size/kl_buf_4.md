# kl_buf_4: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_4 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_4` (seed 1, 111 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.56 | 0.86 | 0.56 | 0.86 | 2.3801 | 1.151 | 0.903 | 0.778 |
| 1 | wp_in 0.86->0.96 | 0.56 | 0.96 | 0.56 | 0.86 | 2.3480 | 1.112 | 0.917 | 0.778 |
| 2 | wn_in 0.56->0.66, wp_in 0.96->1.06 | 0.66 | 1.06 | 0.56 | 0.86 | 2.3113 | 1.072 | 0.922 | 0.778 |
| 3 | wn_in 0.66->0.76, wn_out 0.56->0.66 | 0.76 | 1.06 | 0.66 | 0.86 | 2.3028 | 1.054 | 0.943 | 0.778 |
| 4 | wp_out 0.86->0.76 | 0.76 | 1.06 | 0.66 | 0.76 | 2.2590 | 1.024 | 0.915 | 0.778 |
| 5 | wp_in 1.06->1.16 | 0.76 | 1.16 | 0.66 | 0.76 | 2.2452 | 1.007 | 0.921 | 0.778 |
| 6 | wn_out 0.66->0.56, wp_out 0.76->0.66 | 0.76 | 1.16 | 0.56 | 0.66 | 2.2097 | 0.999 | 0.866 | 0.778 |
| 7 | wn_in 0.76->0.86 | 0.86 | 1.16 | 0.56 | 0.66 | 2.1875 | 0.975 | 0.869 | 0.778 |
| 8 | wp_in 1.16->1.23 | 0.86 | 1.23 | 0.56 | 0.66 | 2.1714 | 0.959 | 0.870 | 0.778 |

Final, ours / sg13g2_buf_4: area 11.29 / 14.52 um2 (0.778).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 97.6 / 104.3 | 0.936 | 28.0 / 25.3 | 1.107 | 18.67 / 22.93 | 0.814 |
| typ | 23.4 | 110.8 / 115.6 | 0.959 | 49.2 / 37.1 | 1.327 | 28.60 / 32.91 | 0.869 |
| slow | 10 | 133.7 / 143.9 | 0.929 | 43.0 / 39.4 | 1.091 | 15.11 / 18.50 | 0.817 |
| slow | 23.4 | 154.7 / 161.6 | 0.958 | 76.4 / 57.7 | 1.324 | 23.16 / 26.62 | 0.870 |
