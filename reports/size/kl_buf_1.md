# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 96 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5499 | 1.191 | 0.941 | 0.889 |
| 1 | wn_in 0.36->0.46, wn_out 0.56->0.66, wp_in 0.56->0.66, wp_out 0.86->0.96 | 0.46 | 0.66 | 0.66 | 0.96 | 2.4593 | 1.090 | 0.962 | 0.889 |
| 2 | wn_in 0.46->0.56, wn_out 0.66->0.76, wp_in 0.66->0.76, wp_out 0.96->1.06 | 0.56 | 0.76 | 0.76 | 1.06 | 2.4204 | 1.031 | 1.001 | 0.889 |
| 3 | wn_in 0.56->0.66, wn_out 0.76->0.86, wp_in 0.76->0.86, wp_out 1.06->1.16 | 0.66 | 0.86 | 0.86 | 1.16 | 2.3658 | 0.968 | 1.018 | 0.889 |
| 4 | wn_in 0.66->0.76, wp_in 0.86->0.96 | 0.76 | 0.96 | 0.86 | 1.16 | 2.3385 | 0.937 | 1.026 | 0.889 |
| 5 | wn_in 0.76->0.86, wp_in 0.96->1.06 | 0.86 | 1.06 | 0.86 | 1.16 | 2.3269 | 0.920 | 1.036 | 0.889 |
| 6 | wp_in 1.06->1.11 | 0.86 | 1.11 | 0.86 | 1.16 | 2.3225 | 0.914 | 1.039 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 95.1 / 104.8 | 0.908 | 47.8 / 50.3 | 0.952 | 13.37 / 12.87 | 1.039 |
| typ | 23.4 | 129.5 / 142.3 | 0.911 | 99.2 / 103.4 | 0.959 | 23.14 / 22.65 | 1.021 |
| slow | 10 | 133.5 / 147.7 | 0.903 | 73.9 / 78.1 | 0.947 | 10.84 / 10.47 | 1.035 |
| slow | 23.4 | 188.7 / 206.4 | 0.914 | 153.8 / 160.5 | 0.958 | 18.74 / 18.38 | 1.020 |
