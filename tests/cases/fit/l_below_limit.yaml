w: [2]
l: [0.49]
