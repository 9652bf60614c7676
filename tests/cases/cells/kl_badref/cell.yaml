name: kl_badref
description: an inverter whose kit reference names a cell the kit does not have (tests/test_compare.py)
kind: logic
pins: {A: input, Y: output, VDD: power, VSS: ground}
function: {Y: "!A"}
sizes: {wn: 0.56, wp: 0.86}
reference: [{cell: sg13g2_nosuch_1, pins: {A: A, Y: Y}}]
