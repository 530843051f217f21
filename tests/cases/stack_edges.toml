# arcs of the two-input cells at typ_1p20V_25C, solved by the model and by ngspice, both input edges;
# moves = whether the arc moves the stack node, which the model then carries as a state
[[arc]]
cell = "sg13g2_nor2_2"
related = "A"
node = "net1"
moves = true
points = [[20e-12, 1e-15], [400e-12, 1e-15]]

[[arc]]
cell = "sg13g2_nor2_2"
related = "B"
node = "net1"
moves = false
points = [[20e-12, 1e-15], [400e-12, 1e-15]]

[[arc]]
cell = "sg13g2_nand2_1"
related = "B"
node = "net1"
moves = true
points = [[20e-12, 1e-15], [400e-12, 1e-15]]
