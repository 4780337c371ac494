w: [100.01]
l: [2]
