[spiral]
outer = 200
width = 12 um
spacing = 3
turns = 3
