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

# pull-downs of about 2 and 8 kOhm at 27 C, with l from R = 260 * l / (w + 0.012) + 70 / w
[[EmitterFollower]]
nx = [1, 2]
w = [0.5]
l = [3.665, 15.48]

[[EmitterFollower]]
nx = [1, 2]
w = [1.0]
l = [7.51, 30.865]

[[TapStrip]]
length = [2.0, 10.0, 40.0, 160.0]
width = [0.78, 1.0]
vertical = [true]

# both row ends
[[EndCap]]
side = ["left", "right"]
