name: kl_badwide
description: >-
  an inverter whose fingers are the widest the template allows (nMOS 0.89, pMOS 1.23 um, one finger
  each): no gate-contact row is left between the bands, so no layout can be made (tests/test_layout.py)
kind: logic
pins: {A: input, Y: output, VDD: power, VSS: ground}
function: {Y: "!A"}
sizes: {wn: 0.89, wp: 1.23}
