# A three-metal transformer, the first one drawn, whose met3 cut under P's winding the
# CTN-merge fault removes.

[pair]
outer = 250.0
width = 9.0
spacing = 2.0
turns = 2
transition = 17.76
metal = "met3+met4+met5"
transition_metal = "met3"
tap_width = 30.4
shield = "poly"
pattern = [0, 1, 2, 3]
