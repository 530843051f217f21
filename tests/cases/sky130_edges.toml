# a21oi_2 arcs at tt_025C_1v80 that move stack nodes, solved by the model and by ngspice, both
# input edges at 1 fF; side holds the other inputs
[[arc]]
cell = "sky130_fd_sc_hd__a21oi_2"
related = "A2"
side = { A1 = 1, B1 = 0 }
points = [[20e-12, 1e-15], [400e-12, 1e-15]]

[[arc]]
cell = "sky130_fd_sc_hd__a21oi_2"
related = "B1"
side = { A1 = 1, A2 = 0 }
points = [[20e-12, 1e-15], [400e-12, 1e-15]]
