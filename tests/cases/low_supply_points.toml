# the worst points at the bottom of the sky130 supply range, with slews and loads as signoff's
# arcs check printed them: a21oi_2's four misses of signoff/pending at b040166 and nand2_1's
# worst point at tt_n40C_1v40 at 1168521 (0.874 of the bound); `flatnetdrive budget` and
# tests/test_low_supply.py read this list
[[point]]
kit = "sky130hd"
cell = "sky130_fd_sc_hd__a21oi_2"
corner = "tt_n40C_1v60"
related = "B1"
side = { A1 = 1, A2 = 0 }
input = "rise"
quantity = "transition"
slew = 126.5e-12
load = 1.14e-15

[[point]]
kit = "sky130hd"
cell = "sky130_fd_sc_hd__a21oi_2"
corner = "tt_n40C_1v40"
related = "A1"
side = { A2 = 1, B1 = 0 }
input = "fall"
quantity = "delay"
slew = 23.3e-12
load = 0.5e-15

[[point]]
kit = "sky130hd"
cell = "sky130_fd_sc_hd__a21oi_2"
corner = "tt_n40C_1v40"
related = "A2"
side = { A1 = 1, B1 = 0 }
input = "fall"
quantity = "delay"
slew = 54.3e-12
load = 0.5e-15

[[point]]
kit = "sky130hd"
cell = "sky130_fd_sc_hd__a21oi_2"
corner = "tt_025C_1v40"
related = "A1"
side = { A2 = 1, B1 = 0 }
input = "fall"
quantity = "transition"
slew = 1143e-12
load = 1.15e-15

[[point]]
kit = "sky130hd"
cell = "sky130_fd_sc_hd__nand2_1"
corner = "tt_n40C_1v40"
related = "B"
side = { A = 1 }
input = "rise"
quantity = "transition"
slew = 1029e-12
load = 0.8244e-15
