name: kl_badsites
kind: fill
pins: {VDD: power, VSS: ground}
sizes: {}
