w: [42e-2, 1E2]
l: [5e-1, 2e1]
