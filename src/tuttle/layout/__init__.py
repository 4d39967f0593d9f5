# placement grid of every generated cell, in um
PLACE_GRID_UM = 0.1

# GDS properties that tag each device instance in a top cell
ROLE_PROPERTY = 1
NAME_PROPERTY = 2

# roles of the doubler_core devices, as written in the role property
QUAD_A = "quad_a"
QUAD_B = "quad_b"
PAIR = "pair"
DUMMY = "dummy"
TAIL = "tail"
RESISTOR = "resistor"
CAPACITOR = "capacitor"
ROLES = {QUAD_A, QUAD_B, PAIR, DUMMY, TAIL, RESISTOR, CAPACITOR}

# layers of the ptap guard ring (Activ, pSD, contacts and Metal1)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# metal layers above Metal1
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)

# matched groups of doubler_core by schematic name, each device listed with the one it must match
QUAD_DEVICES = ("XQ3", "XQ4", "XQ5", "XQ6")
SWITCHING_PAIRS = (("XQ3", "XQ4"), ("XQ5", "XQ6"))
TRANSCONDUCTOR_PAIR = ("XQ1", "XQ2")
