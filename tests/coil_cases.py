"""Spirals the coil tests draw."""

# one small coil of each stack, the narrowest underpass each allows, a three-metal
# coil of 3 and of 4 turns, and two over a poly shield
STACKS = [
    {"outer": 400, "width": 20, "spacing": 2, "turns": 3, "transition": 24,
     "metal": "met5", "transition_metal": "met4", "tap_width": 17.76},
    {"outer": 420, "width": 12, "spacing": 2, "turns": 3, "transition": 16,
     "metal": "met5", "transition_metal": "met3+met4", "tap_width": 8.88},
    {"outer": 340, "width": 10, "spacing": 6, "turns": 2, "transition": 22,
     "metal": "met4+met5", "transition_metal": "met3", "tap_width": 17.76},
    {"outer": 200, "width": 12, "spacing": 3, "turns": 3, "transition": 18,
     "metal": "met3+met4+met5", "transition_metal": "met3", "tap_width": 17.76},
    {"outer": 180, "width": 8, "spacing": 2, "turns": 4, "transition": 17.76,
     "metal": "met3+met4+met5", "transition_metal": "met3", "tap_width": 17.76},
    {"outer": 162.4, "width": 9, "spacing": 1.6, "turns": 4, "transition": 17.76,
     "metal": "met4+met5", "transition_metal": "met3", "tap_width": 17.76, "shield": "poly"},
    {"outer": 198.4, "width": 14, "spacing": 1.6, "turns": 4, "transition": 17.76,
     "metal": "met3+met4+met5", "transition_metal": "met3", "tap_width": 17.76,
     "shield": "poly"},
]
