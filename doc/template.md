# The sr16 row

An sr16 cell is drawn in a row whose height is a whole number of horizontal met1 tracks. The cell is a whole number of sites wide, with its supply rails along the bottom and top edges, the NMOS devices in the lower half and the PMOS devices in the nwell of the upper half. Only the sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 devices are used. All dimensions on this page are in um, and every coordinate must lie on the manufacturing grid.

The numbers on this page that the QA kit reads are kept in templates/sr16.toml, which the kit uses to judge whether a library can be placed. The template holds only what a check reads, so the site's class and symmetry are kept in the site LEF (tech/sr16_site.lef), the tracks of every layer in the tracks file (tech/sr16.tracks) and the rail cuts in the Magic procedures (layout/template.tcl). These files must agree with the template wherever they share a number, and tests/test_template.py checks that they do. If you change a number, change it in each file that holds it and run the test.

## Row and site

| item | value |
|---|---|
| row height | 5.44 |
| horizontal met1 tracks per row | 16 |
| site | sr16_site |
| site width | 0.46 |
| site height | the row height |
| site class | CORE |
| site symmetry | Y |
| cell boundary | from (0, 0) to (W, row height), W a whole number of sites |
| manufacturing grid | 0.005 |

## Layers

| layer | drawing | pin | label |
|---|---|---|---|
| nwell | 64/20 | | |
| diff | 65/20 | | |
| tap | 65/44 | | |
| poly | 66/20 | | |
| licon | 66/44 | | |
| li1 | 67/20 | 67/16 | 67/5 |
| mcon | 67/44 | | |
| met1 | 68/20 | 68/16 | 68/5 |
| nsdm | 93/44 | | |
| psdm | 94/20 | | |
| boundary | 235/4 | | |

## Supply rails

VGND runs along the bottom edge of the cell and VPWR along the top edge. Each rail is a met1 strip centred on its edge and drawn across the whole cell width, with an li1 strip centred under it. mcon cuts join the two at the centre of each site. The met1 rails are the VGND and VPWR pins.

| shape | layer | width | centred on |
|---|---|---|---|
| VGND rail | met1 | 0.48 | y = 0 |
| VPWR rail | met1 | 0.48 | the top edge |
| under-rail | li1 | 0.17 | each rail |
| cut | mcon | 0.17 square | x = 0.23 + 0.46 k on each rail |

## Tracks

You draw cells to three sets of tracks: the vertical li1 and met2 tracks and the horizontal met1 tracks. The vertical tracks run through the centre of each site. The horizontal tracks start half a pitch above the bottom edge, so a row flipped to FS keeps its tracks on the same lines.

The tracks file gives these tracks and those of the upper metals to the place-and-route flow in the OpenLane tracks.info format. Each line names a layer, a direction, an offset and a pitch. An X line sets vertical tracks at x = offset + k pitch, and a Y line sets horizontal tracks at y = offset + k pitch.

| layer | X offset | X pitch | Y offset | Y pitch |
|---|---|---|---|---|
| li1 | 0.23 | 0.46 | 0.17 | 0.34 |
| met1 | 0.17 | 0.34 | 0.17 | 0.34 |
| met2 | 0.23 | 0.46 | 0.23 | 0.46 |
| met3 | 0.34 | 0.68 | 0.34 | 0.68 |
| met4 | 0.46 | 0.92 | 0.46 | 0.92 |
| met5 | 1.70 | 3.40 | 1.70 | 3.40 |

## Pins

You draw a signal pin as an li1 shape and label it on li1, so that it carries the li1 pin and label purposes from the layer table. The router reaches a pin at its access points. An access point is a crossing of a vertical and a horizontal cell track where an mcon, with its li1 and met1 enclosures, fits inside the pin.

| port | layer | minimum on-track access points |
|---|---|---|
| signal | li1 | 2 |
| VGND, VPWR | met1 (the rails) | |

## Wells and implants

Each cell contains one nwell rectangle over its upper half. A logic or fill cell also carries an nsdm band over its lower half and a psdm band over its upper half, and contains no taps. The nwell runs past the left, right and top edges of the cell, and each implant band runs past its rail edge, by the overhang in the table.

| layer | x from | x to | y from | y to |
|---|---|---|---|---|
| nwell | -0.19 | W + 0.19 | 2.50 | 5.63 |
| nsdm | 0 | W | -0.19 | 2.50 |
| psdm | 0 | W | 2.50 | 5.63 |

## Abutting rows

Rows alternate between N and FS orientation, so two neighbouring rows share a rail. At a shared VPWR rail both rows bring nwell and psdm, and at a shared VGND rail both bring nsdm. Because the nwell and implants extend past the cell edge, the bands of the two rows overlap across the rail and the same type always meets the same type. Cells side by side in a row abut at their boundaries, and their nwells overlap. The side overhang of the nwell also keeps the nwell of a one-site cell at the minimum nwell width of 0.84.

## The tap cell

Logic cells contain no taps, so the wells are tied to the rails by sr16_tap_1, which is one site wide and holds a p-tap to VGND and an n-tap to VPWR. You place tap cells in each row so that every diffusion lies within 15 um of a tap of its well (rules LU.2 and LU.3).

A tap needs the implant of its well type, which is the reverse of the transistors around it. The n-tap inside the nwell needs nsdm and the p-tap below the nwell needs psdm, so the tap cell cannot use the bands of a logic cell and draws bands of its own. Along each rail it keeps a strip of the implant that the row has there (nsdm at VGND, psdm at VPWR), so it meets the neighbouring row across a shared rail in the same way as a logic cell. Between its two inner bands the tap cell has no implant.

| shape | layer | x from | x to | y from | y to |
|---|---|---|---|---|---|
| strip at VGND | nsdm | 0 | W | -0.19 | 0.19 |
| band over the p-tap | psdm | 0 | W | 0.19 | 0.90 |
| p-tap | tap | 0.145 | 0.315 | 0.32 | 0.77 |
| n-tap | tap | 0.145 | 0.315 | 4.67 | 5.12 |
| band over the n-tap | nsdm | 0 | W | 4.54 | 5.25 |
| strip at VPWR | psdm | 0 | W | 5.25 | 5.63 |

## Drawing a cell

You draw a cell with a Tcl script, cells/NAME/NAME.tcl, that holds only the drawing. `make` runs Magic in batch mode on layout/build.tcl for each cell, which sources layout/template.tcl, then the cell script, and then writes the views. layout/template.tcl holds the row numbers as variables in the sr16 namespace together with the procedures below. Coordinates are given in um and layers by their Magic names (for example locali for li1).

| procedure | what it does |
|---|---|
| sr16::begin NAME SITES PORTS | Starts cell NAME, SITES wide, with PORTS in schematic order. Gives the abstract its size, site, class and symmetry, and draws the rails, the rail cuts and the nwell. |
| sr16::pwell | Paints pwell under the lower half, up to the nwell. |
| sr16::implants | Sets the nsdm and psdm bands of a logic or fill cell. |
| sr16::tap_bands | Sets the bands of the tap cell instead. |
| sr16::rect LAYER X1 Y1 X2 Y2 | Paints LAYER over a rectangle. |
| sr16::pin NAME LAYER X1 Y1 X2 Y2 USE CLASS | Labels port NAME on LAYER over a rectangle and gives it its place in the port list. USE defaults to signal and CLASS to inout. |
| sr16::supply_ports | Labels VGND and VPWR on the rails, VPB on the nwell and VNB on the pwell, for those in the port list. |
| sr16::finish ROOT | Called by layout/build.tcl. Checks that each port has a label, runs Magic DRC and stops on any error, then writes the .mag, GDS and LEF views under build/ in ROOT. |

The implant procedures set Magic mask hints rather than paint, because Magic only grows implants a little around each diffusion. Magic writes the hints only into the GDS of the same session and saves them empty in the .mag, so the GDS in build/gds is the layout, and a reloaded .mag is not. A logic cell script has this shape, with its devices and wiring drawn by sr16::rect in the middle:

```tcl
# sr16_inv_2 layout

sr16::begin sr16_inv_2 3 {A VGND VNB VPB VPWR Y}
sr16::pwell
sr16::implants

# output column across both drains
sr16::rect locali 0.73 0.36 1.235 5.18

sr16::supply_ports
sr16::pin A locali 0.145 2.04 0.55 2.72 signal input
sr16::pin Y locali 0.73 0.36 1.235 5.18 signal output
```

A tap cell script is the same except that it calls sr16::tap_bands in place of sr16::implants. After a layout change, run `make update-views` and commit the new abstract in lef/.
