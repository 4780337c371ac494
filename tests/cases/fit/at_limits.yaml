w: [0.42, 100]
l: [0.5, 20]
