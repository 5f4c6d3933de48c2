# sr16 row for the QA kit's test cells, with its library in the same folder

name = "qa_row"
grid = 0.005

# library files, relative to this file
[files]
lef = ["*.lef"]
gds = ["*.gds"]

# GDS layers as [layer, datatype]
[layers]
boundary = [235, 4]
nwell = [64, 20]
pwell = [64, 44]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
li1 = [67, 20]
mcon = [67, 44]
met1 = [68, 20]
via = [68, 44]
met2 = [69, 20]
nsdm = [93, 44]
psdm = [94, 20]

# the layer of each part of the row, as [layers] names it: the cell outline, the well that
# the wells check judges, the well taps of the tap cells and the implants
[roles]
boundary = "boundary"
well = "nwell"
tap = "tap"
implants = ["nsdm", "psdm"]

# label purposes
[label_layers]
li1 = [67, 5]
met1 = [68, 5]
nwell = [64, 5]
pwell = [64, 59]

# sites
[sites.sr16_site]
width = 0.46
height = 5.44

# the row: its site, and its height in met1 rows, the rail layer's Y tracks
[row]
site = "sr16_site"
tracks = 16

# supply rails, centred on y
[rails]
layer = "met1"
width = 0.48
centre = { VGND = 0.0, VPWR = 5.44 }

# li1 under the rails
[rails.under]
layer = "li1"
width = 0.17

# the routing tracks that a pin access crosses and row.tracks counts, as [offset, pitch],
# X vertical and Y horizontal (tech/sr16.tracks has every layer)
[tracks]
li1 = { X = [0.23, 0.46] }
met1 = { Y = [0.17, 0.34] }
met2 = { X = [0.23, 0.46] }

# signal pins: the layers they may lie on and the access points the grid check counts
[pins]
layers = ["li1"]
min_access_points = 2

# an li1 pin takes an mcon where an li1 or met2 column crosses a met1 row
[pins.access.li1]
cut = "mcon"
vertical_tracks = ["li1", "met2"]
horizontal_tracks = ["met1"]

# cuts: the layers each one joins, and the square in um of a cut that a pin access lands
[cuts]
licon = { joins = ["poly", "diff", "tap", "li1"] }
mcon = { joins = ["li1", "met1"], size = 0.17 }
via = { joins = ["met1", "met2"] }

# abstract against layout: routing and conducting layers, the device bodies that cut a
# conductor in two (a gate its diffusion), and body layers
[lef]
routing = ["li1", "met1", "met2"]
conductors = ["poly", "diff", "tap"]
device_bodies = { diff = ["poly"] }
wells = ["nwell", "pwell"]
drawn_wells = ["nwell"]

# wells and implants are judged in a window this wide at each cell side: nwell.2a (1.27 um),
# the widest well or implant rule of the kit's deck that reaches across a junction
[wells]
window = 1.27

# the well of the row, x from -overhang to W + overhang; the kit refuses a template whose
# one-site well is narrower than min_width (nwell.1)
[well]
bottom = 2.50
top = 5.63
overhang = 0.19
min_width = 0.84

# implants of logic and fill cells as y pairs, x from 0 to W
[implants]
nsdm = [-0.19, 2.50]
psdm = [2.50, 5.63]

# tap cell bands as y pairs, tap diffusions as x and y pairs
[tap_cells.qa_tap_1]
nsdm = [[-0.19, 0.19], [4.54, 5.25]]
psdm = [[0.19, 0.90], [5.25, 5.63]]
ptap = { x = [0.145, 0.315], y = [0.32, 0.77] }
ntap = { x = [0.145, 0.315], y = [4.67, 5.12] }
