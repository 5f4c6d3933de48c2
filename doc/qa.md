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

All geometry is compared in the GDS database unit, so a difference of one manufacturing grid step is always a finding.

| check | what it finds |
|---|---|
| grid | A GDS vertex of any layer off the manufacturing grid, and a LEF vertex or SIZE off it. A signal pin in which no vertical track, or no horizontal track, has room for the access cut. |
| site | A LEF SIZE or GDS boundary that is not a whole number of sites wide, or not as high as its site. |
| rails | A rail that is missing, that does not run across the whole cell, that is narrower than stated, or that is not centred on its edge, for the met1 rail and the li1 under-rail. |
| wells | An nwell or implant band whose edge is not at its stated y across the cell, that does not cover the cell width, or nwell or implant inside the cell outside the stated bands. For a tap cell, its own implant bands and tap diffusions. |
| lef | SIZE against the GDS boundary, a missing boundary, a missing or unknown SITE, each pin against the GDS shapes connected to its labels, body pins outside the drawn well, labels that name no pin, and drawn shapes of the routing layers that lie under no pin or OBS. |

A track passes through a pin when a square of the access cut's size (0.17 um for mcon) centred on the track lies wholly inside the pin's shapes on the pin layer. The vertical tracks are those of li1 and met2 and the horizontal ones those of met1, and a pin needs one of each. The grid check reads the pins of the LEF, because that is what the router sees, and the lef check holds the LEF pins equal to the layout.

The rails check takes, for each rail, the band of the layer that covers the whole cell width through the rail's centre line. Its width is the narrowest point across the cell, so a notch anywhere along the rail shows. The wells check measures each band the same way, from the x extent that the template gives it (the nwell from minus its overhang to the width plus its overhang, the implants from 0 to the width).

The lef check follows each pin from its labels. A label on a routing layer seeds a net, and the net grows through the cut layers that the template names (mcon from li1 to met1, via from met1 to met2 and so on) with networkx. On every routing layer on which the LEF pin has shapes, the pin must equal the net's drawn shapes there. The net's shapes on other layers must lie under the OBS, as must every other drawn shape of the routing layers. A body pin on a well that the GDS draws (nwell) must lie inside the drawn well. Neither sr16 nor the kit libraries draw pwell, so a pwell pin needs only its label.

## Templates

A template is a TOML file. `templates/sr16.toml` states the sr16 row (see [template.md](template.md)), and `templates/sky130_fd_sc_hd.toml` and `templates/sky130_fd_sc_hdll.toml` state the rows of the kit libraries as their files show them. Paths in `[files]` are relative to the template file and may name `$PDK_ROOT`.

| table | what it states |
|---|---|
| `[files]` | `lef` and `gds`, lists of paths or patterns |
| `[layers]` | the GDS `[layer, datatype]` of every layer the checks use, by its LEF name |
| `[label_layers]` | where the GDS keeps the pin labels of each layer |
| `[sites.NAME]` | width and height of each site, and for a site other than the row's its own `rails.centre`, `nwell.bands` and `implants` where it has them |
| `[row]` | the row's site, height, met1 track count and boundary layer |
| `[rails]` | rail layer, width and centre of each supply, and the under-rail layer and width |
| `[tracks]` | offset and pitch of the X and Y tracks of each routing layer |
| `[pins]` | pin layer, vertical and horizontal track layers, access cut and its size |
| `[lef]` | routing layers, the cut joining each pair, the body layers, and those of them that the GDS draws |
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
