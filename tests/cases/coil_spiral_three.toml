# three-metal spiral for the coil connectivity tests
[spiral]
outer = 200
width = 12
spacing = 3
turns = 3
transition = 18
metal = "met3+met4+met5"
transition_metal = "met3"
tap_width = 17.76
