name: kl_badrefpin
description: an inverter whose kit reference maps a pin onto one it does not have (tests/test_badinput.py)
kind: logic
pins: {A: input, Y: output, VDD: power, VSS: ground}
function: {Y: "!A"}
sizes: {wn: 0.56, wp: 0.86}
reference: [{cell: sg13g2_inv_1, pins: {A: A, Y: Z}}]
