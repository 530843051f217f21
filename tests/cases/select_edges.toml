# sg13g2_mux2_1's S arc, solved by the model and by ngspice with both input edges, for each
# data state that makes X follow S; points are (input slew, load) in seconds and farads
[[corner]]
name = "typ_1p20V_25C"
points = [[20e-12, 1e-15], [20e-12, 100e-15], [400e-12, 1e-15], [400e-12, 100e-15]]

[[corner]]
name = "typ_0p96V_m40C"
points = [[400e-12, 1e-15]]
