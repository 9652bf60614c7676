name: kl_badtie
kind: tie
pins: {A: input, HI: output, VDD: power, VSS: ground}
function: {HI: "1"}
sizes: {}
dc: {level_within: 0.01, r_max_ohm: 5000}
