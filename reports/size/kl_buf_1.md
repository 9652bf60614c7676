# kl_buf_1: sizing

cost = 1 x delay + 0.5 x energy + 1 x area, each over sg13g2_buf_1 on the kit-comparison bench (input ramp 96.6 ps 20-80 %, loads 10 and 23.4 fF, corners typ and slow): delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  `make size CELLS=kl_buf_1` (seed 1, 22 candidates laid out, extracted and simulated).

| step | move | wn_in | wp_in | wn_out | wp_out | cost | delay | energy | area |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 0.36 | 0.56 | 0.56 | 0.86 | 2.5499 | 1.191 | 0.941 | 0.889 |
| 1 | wn_in 0.36->0.41 | 0.41 | 0.56 | 0.56 | 0.86 | 2.5202 | 1.160 | 0.942 | 0.889 |

Final, ours / sg13g2_buf_1: area 6.45 / 7.26 um2 (0.889).

| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| typ | 10 | 119.3 / 104.8 | 1.139 | 61.7 / 50.3 | 1.228 | 11.60 / 12.87 | 0.901 |
| typ | 23.4 | 163.5 / 142.3 | 1.150 | 130.7 / 103.4 | 1.264 | 21.33 / 22.65 | 0.942 |
| slow | 10 | 171.0 / 147.7 | 1.157 | 95.9 / 78.1 | 1.228 | 9.43 / 10.47 | 0.901 |
| slow | 23.4 | 239.6 / 206.4 | 1.160 | 202.6 / 160.5 | 1.262 | 17.30 / 18.38 | 0.941 |
