# Parameter grid of every primitive; each point is drawn once on the sweep sheet zc_sweep,
# and the sheet's schematic is written from this grid.

[[DiffPair]]
nx = [1, 2, 4]
spacing = ["shared", "clear"]

[[LoadPair]]
device = ["rppd"]
w = [0.5, 1.2, 2.4]
l = [0.5, 1.12, 4.0]
spacing = [5.8]

[[LoadPair]]
device = ["rsil"]
w = [0.5, 1.0]
l = [0.5, 2.0]
spacing = [5.8]

# the least pitch, where the facing heads' EXTBlock lies EXTB.b apart
[[LoadPair]]
device = ["rppd"]
w = [0.5, 2.4]
l = [0.5, 4.0]
spacing = ["least"]

[[LoadPair]]
device = ["rsil"]
w = [0.5, 1.0]
l = [0.5]
spacing = ["least"]

[[TailSource]]
nx = [1, 2, 4]
w = [1.1, 2.4]
l = [1.12]
units = [2]

[[TapStrip]]
length = [2.0, 10.0, 40.0]
width = [0.78, 1.0]
vertical = [true]
