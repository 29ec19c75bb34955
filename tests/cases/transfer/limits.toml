# corners of the transfer cases: tt and fs at 1.8 V, and a 1.6 V corner that the joins leave out
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27

[[corner]]
name = "low"
process = "tt"
vdd = 1.6
temp = 27
