# placement grid of every generated cell, in um
PLACE_GRID_UM = 0.1

# GDS property that tags each device instance in a top cell with its role
ROLE_PROPERTY = 1

# roles of the doubler_core devices, as written in the role property
QUAD_A = "quad_a"
QUAD_B = "quad_b"
PAIR = "pair"
DUMMY = "dummy"

# layers of the ptap guard ring (Activ and pSD)
ACTIV = (1, 0)
PSD = (14, 0)
