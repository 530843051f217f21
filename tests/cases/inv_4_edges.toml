# points of sg13g2_inv_4 at typ_1p20V_25C solved by the model and by ngspice, both input edges;
# each group is one ngspice run, and the 1.2 pF case runs alone to keep the other runs short
[[group]]
points = [[10e-12, 0.5e-15], [200e-12, 1e-15], [2.5e-9, 100e-15]]

[[group]]
points = [[50e-12, 1.2e-12]]
