w: [0.41]
l: [2]
