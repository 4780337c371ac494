w: [1e300]
l: [2]
