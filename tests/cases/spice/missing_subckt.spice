* an instance of a subcircuit that is not here
x1 out in 0 leg
