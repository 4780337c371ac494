w: [0.5, 2
l: [0.5
