name: kl_badbound
kind: logic
pins: {A: input, Y: output, VDD: power, VSS: ground}
function: {Y: "!A"}
sizes: {wn: 0.56, wp: 0.86}
reference: [{cell: sg13g2_inv_1, pins: {A: A, Y: Y}}]
sizing:
  start: {wn: 0.56, wp: 0.86}
  weights: {delay: 1.0, energy: 0.5, area: 1.0}
  bounds: {wn: [0.60, 0.89, 0.05], wp: [0.30, 1.23, 0.05]}
