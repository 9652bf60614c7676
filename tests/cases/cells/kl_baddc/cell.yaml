name: kl_baddc
kind: decap
sites: 4
pins: {VDD: power, VSS: ground}
sizes: {}
dc: {c_min_fF: 16}
