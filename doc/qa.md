# The QA kit

The QA kit tells you, before anyone routes, whether each cell of a library keeps to the row it was drawn for. It reads the library's LEF and GDS together with a template file that states the row, runs its checks on every cell and prints one line per finding. The kit judges geometry only. It never stands in for DRC, LVS or the sign-off run, and sr16's sign-off verdict does not depend on it.

## Running it

```
sound-rows qa TEMPLATE [--cells CELL ...] [--checks CHECK ...] [--output DIR]
```

`make` installs the command in `.venv/bin/` and runs it on sr16 (`make qa`). With no `--cells` the kit checks every LEF macro, and with no `--checks` it runs grid, site, rails, wells and lef in that order. It prints each finding as it is found and a summary line per check, and writes every finding with its check, cell and kind to `build/qa/LIBRARY/findings.json`, or to `DIR/findings.json`.

| exit code | meaning |
|---|---|
| 0 | no finding |
| 1 | at least one finding |
| 2 | an input can't be read or a check can't run |

Exit 2 comes with a message that names the file and the cause. A missing or garbled template, LEF or GDS, a path variable that is not set, a LEF layer that the template does not name, a LEF macro found in no GDS or in two, a LEF shape the kit does not read (a path, an iterated shape or a via), an unknown cell or check name, and a crash of the kit itself all give exit 2. The kit only reads its inputs.

A finding line has the form `qa CHECK CELL: KIND: text`, for example:

```
qa rails sr16_fill_4: narrow: VGND met1 rail at y = 0 is 0.475 wide across the cell (-0.24 to 0.235), stated 0.48
```

## Finding the cells

Each LEF macro is looked up by name among the cells of every GDS file, at any depth of the hierarchy, and its shapes are flattened with klayout.db before any check sees them. The kit libraries need this. In sky130_fd_sc_hdll every cell sits below two wrapper cells, so a reader of top cells would find none of them. LEF files are parsed with sc_leflib. It does not return a macro's SITE, CLASS or ORIGIN, so the kit reads those three statements from the LEF text itself.

Some cells are listed in `findings.json` rather than judged:

| list | cells |
|---|---|
| `not_in_lef` | GDS cells with no LEF macro, which are not checked |
| `other_site` | macros on a site of the template other than the row's, checked against that site |
| `not_checked_rails`, `not_checked_wells` | macros on another site for which the template states no rails or wells |

A macro with no boundary shape in the GDS is a lef finding, and the other checks take the cell at its LEF SIZE.

## Checks

All geometry is compared in the GDS database unit, so a difference of one manufacturing grid step is always a finding. A check judges the row as the template states it, so the template must state the row as the library draws it: every pin layer it allows, every label purpose it uses, and the rails and bands of every site height it has.

| check | what it finds |
|---|---|
| grid | A GDS vertex of any layer off the manufacturing grid, and a LEF vertex or SIZE off it. A signal pin on none of the template's pin layers, and a signal pin with no track crossing at which its contact lies wholly inside it. |
| site | A LEF SIZE or GDS boundary that is not a whole number of sites wide, or not as high as its site. |
| rails | A rail that is missing, that does not run across the whole cell, that is narrower than stated, or that is not centred on its edge, for the met1 rail and, where the site states one, the li1 under-rail. |
| wells | Where the cell meets its neighbours, an nwell or implant band whose edge is not at its stated y, that stops short of the cell edge, or nwell or implant outside the stated bands. A band that is not one piece from the left side to the right. For a tap cell, its own implant bands and tap diffusions. |
| lef | SIZE against the GDS boundary, a missing boundary, a missing or unknown SITE, each pin against the GDS shapes connected to its labels, body pins outside the drawn well, labels that name no pin, and drawn shapes of the routing layers that lie under no pin or OBS. |

### Pin access

A router lands on a signal pin with a contact at a crossing of a vertical and a horizontal routing track. The template gives, for each layer on which a pin may lie, the contact and the tracks that cross there:

| pin layer | contact | vertical tracks | horizontal tracks |
|---|---|---|---|
| li1 | a 0.17 um mcon square | li1 and met2 X | met1 Y |
| met1 (hd and hdll only) | a 0.15 um via square | met2 X | met1 Y |

A crossing is an access point when the contact's square, centred on it, lies wholly inside the pin's LEF shapes on that layer. The grid check reports a pin with no access point on any of its layers. Note that a track in each direction is not enough, because a U-shaped pin can hold a contact on a vertical track in its bar and on a horizontal track in its legs with no crossing that holds one (14 pins of sky130_fd_sc_hd are drawn so, sky130_fd_sc_hd__o211a_4 A1 among them). The grid check reads the pins of the LEF, because that is what the router sees, and the lef check holds the LEF pins equal to the layout. The pinaccess check, when it is built, counts the same crossings with the same code (`src/soundrows/qa/access.py`) against `min_access_points`.

### Rails

The rails check takes, for each rail, the band of the layer that covers the whole cell width through the rail's centre line. Its width is the narrowest point across the cell, so a notch anywhere along the rail shows. A cell's rails are those of the template site that has the cell's height, whatever site its LEF names, because the kit LEFs put some two-row cells on the one-row site. The middle VPWR rail of a two-row kit cell is met1 alone, because signal li1 crosses the row line below it, so the kit templates state the li1 under-rail at the outer rails only (`rails.under`).

### Wells and implants

The wells check judges each nwell and implant band where the cell meets its neighbours. It looks at two windows, one from the left cell edge and one from the right, each 1.27 um wide (`[wells] window`). That width is nwell.2a of the kit's KLayout deck `sky130A_mr.drc`, the widest well or implant rule that reaches across a junction, beside nwell.1 (0.84 um) and nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1, hvtp.2, lvtn.1a and lvtn.2 (0.38 um). For the nwell each window also takes in the overhang past the cell edge, and in a cell narrower than one window both windows cover the whole cell. Inside each window the band must cover the full window width from its stated lower edge to its stated upper edge, so a notch near the cell edge is judged by its deepest point.

| kind | meaning |
|---|---|
| edge | the band's edge in a window is at another y than stated |
| short | the band does not reach across a window, for example because it stops short of the cell edge |
| outside | the layer lies in a window outside its stated bands |
| split | the band is not one connected piece from the left window to the right |
| tap | a tap cell's tap diffusion differs from its stated p-tap and n-tap |

Each finding names the window in which it was found. A band must be one piece from side to side, because a row tap reaches the cells beyond only through a continuous well, and a cell with its nwell cut over a strip wider than the nwell spacing is clean in DRC alone and at every junction. Notches and islands inside the cell beyond both windows are not reported, because DRC judges them. The rails and bands are taken from the site of the cell's height, as for the rails check.

### Pins against the layout

The lef check follows each pin from its labels. A label seeds a net, at any depth of the cell's hierarchy, and the net grows through the conducting layers and the cuts that the template names with networkx: li1 and the metals, poly, diffusion and tap, through licon, mcon and the vias. A device body cuts its conductor in two, so that a net never runs through a transistor or a resistor. A poly gate cuts the diffusion under it, and in the kit templates the poly resistor markers (66/13 and 66/15, as in the tie cell conb_1) cut their poly. No net is followed through a well. Labels below a child cell that is itself a LEF macro are left out, because they name that macro's nets (the kit's spare-cell macro is built of library cells).

On every routing layer on which the LEF pin has shapes, the pin must equal the net's drawn shapes there. The net's shapes on other layers must lie under the OBS, as must every other drawn shape of the routing layers. A body pin on a well that the GDS draws (nwell) must lie inside the drawn well. Neither sr16 nor the kit libraries draw pwell, so a pwell pin needs only its label.

## Templates

A template is a TOML file. `templates/sr16.toml` states the sr16 row (see [template.md](template.md)), and `templates/sky130_fd_sc_hd.toml` and `templates/sky130_fd_sc_hdll.toml` state the rows of the kit libraries as their files show them. Paths in `[files]` are relative to the template file and may name `$PDK_ROOT`.

| table | what it states |
|---|---|
| `[files]` | `lef` and `gds`, lists of paths or patterns |
| `[layers]` | the GDS `[layer, datatype]` of every layer the checks use, by its LEF name |
| `[label_layers]` | where the GDS keeps the pin labels of each layer |
| `[sites.NAME]` | width and height of each site, and for a site other than the row's its own `rails.centre`, `rails.under`, `nwell.bands` and `implants` where it has them |
| `[row]` | the row's site, height, met1 track count and boundary layer |
| `[rails]` | rail layer, width and centre of each supply, and the under-rail layer and width |
| `[tracks]` | offset and pitch of the X and Y tracks of each routing layer |
| `[pins]` | the layers a signal pin may lie on, `min_access_points`, and for each layer a `[pins.access.LAYER]` table with its contact cut, the cut's size and the vertical and horizontal track layers |
| `[lef]` | routing and conducting layers, the layers each cut joins, the device bodies that cut a conductor, the body layers, and those of them that the GDS draws |
| `[wells]` | the width of the window at each cell side |
| `[nwell]`, `[implants]` | the row's bands as y pairs, and the nwell's side overhang |
| `[tap_cells.NAME]` | a tap cell's own implant bands and tap diffusions |

## Results

On sr16 every check reports no finding. The reports of the kit libraries are [reports/qa-sky130_fd_sc_hd.md](../reports/qa-sky130_fd_sc_hd.md) and [reports/qa-sky130_fd_sc_hdll.md](../reports/qa-sky130_fd_sc_hdll.md), which `make qa-kits` writes with the run's time and commit. The main kinds there are these:

- The psdm band of many kit cells starts above the 1.355 um that sky130_fd_sc_hd__inv_1 draws, and in some it does not span the cell, because the kit draws its implants around each device.
- Many kit li1 pins are too narrow or too short for a 0.17 um cut on a track, and some pins have no li1 shape at all (they are on met1).
- Ten hd cells have no boundary shape, and the seven double-height level shifters draw a one-row boundary beside a two-row LEF SIZE. Three of them are on unithd although they are two rows high.
- Four hdll muxes are two rows high on the one-row site unithd.

`make test` runs the kit on sr16 and on both kit libraries in its other-cells stage. The sr16 run must report nothing, and the kit libraries' runs must end with exit 0 or 1.

The abutment and pin-access checks of the QA kit are not built yet.
