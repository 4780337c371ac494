w: [2]
l: [20.01]
