w: [two]
l: [2]
