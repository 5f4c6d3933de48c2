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

Exit 2 comes with a message that names the file and the cause. A missing or garbled template, LEF or GDS, a path variable that is not set, a LEF layer that the template does not name, a LEF macro found in no GDS or in two, a LEF shape the kit does not read (a path, an iterated shape or a via), an unknown cell or check name, a template key that no check reads or that is of the wrong kind (see [Templates](#templates)), a role whose layer no cell of the GDS draws, and a crash of the kit itself all give exit 2. The kit only reads its inputs.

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
| `not_checked_rails`, `not_checked_wells` | macros of a height for which the template states no rails or wells, and for wells the well-tap cells whose own bands it does not state |

A macro with no boundary shape in the GDS is a lef finding, and the other checks take the cell at its LEF SIZE.

## Checks

All geometry is compared in the GDS database unit, so a difference of one manufacturing grid step is always a finding. A check judges the row as the template states it, so the template must state the row as the library draws it: every pin layer it allows, every label purpose it uses, and the rails and bands of every site height it has.

| check | what it finds |
|---|---|
| grid | A GDS vertex of any layer off the manufacturing grid, and a LEF vertex or SIZE off it. A signal pin on none of the template's pin layers, and a signal pin with no track crossing at which its contact lies wholly inside it. |
| site | A LEF SIZE or GDS boundary that is not a whole number of sites wide, or not as high as its site. |
| rails | A rail that is missing, that does not run across the whole cell, that is narrower than stated, or that is not centred on its edge, for the met1 rail and, where the site states one, the li1 under-rail. |
| wells | Where the cell meets its neighbours, a well or implant band whose edge is not at its stated y, that stops short of the cell edge, or well or implant outside the stated bands. A band that is not one piece from the left side to the right. For a tap cell, its own implant bands and tap diffusions. |
| lef | SIZE against the GDS boundary, a missing boundary, a missing or unknown SITE, each pin against the GDS shapes connected to its labels, body pins outside the drawn well, labels that name no pin, and drawn shapes of the routing layers that lie under no pin or OBS. |

### Pin access

A router lands on a signal pin with a contact at a crossing of a vertical and a horizontal routing track. The template gives, for each layer on which a pin may lie, the contact and the tracks that cross there:

| pin layer | contact | vertical tracks | horizontal tracks |
|---|---|---|---|
| li1 | a 0.17 um mcon square | li1 and met2 X | met1 Y |
| met1 (hd and hdll only) | a 0.15 um via square | met2 X | met1 Y |
| Metal1 (sg13g2_stdcell) | a 0.19 um Via1 square | Metal2 X | Metal1 Y |

A crossing is an access point when the contact's square, centred on it, lies wholly inside the pin's LEF shapes on that layer. The grid check reports a pin with no access point on any of its layers. Note that a track in each direction is not enough, because a U-shaped pin can hold a contact on a vertical track in its bar and on a horizontal track in its legs with no crossing that holds one (14 pins of sky130_fd_sc_hd are drawn so, sky130_fd_sc_hd__o211a_4 A1 among them). The grid check reads the pins of the LEF, because that is what the router sees, and the lef check holds the LEF pins equal to the layout. The pinaccess check, when it is built, counts the same crossings with the same code (`src/soundrows/qa/access.py`) against `pins.min_access_points`. Until then the kit reads that key only to refuse a value that is not a whole number of 1 or more.

### Rails

The rails check takes, for each rail, the band of the layer that covers the whole cell width through the rail's centre line. Its width is the narrowest point across the cell, so a notch anywhere along the rail shows. A cell's rails are those of the template site that has the cell's height, whatever site its LEF names, because the kit LEFs put some two-row cells on the one-row site. The middle VPWR rail of a two-row kit cell is met1 alone, because signal li1 crosses the row line below it, so the kit templates state the li1 under-rail at the outer rails only (`rails.under`).

### Wells and implants

The wells check judges the band of the well layer (`roles.well`) and of each implant layer (`roles.implants`) where the cell meets its neighbours. It looks at two windows, one from the left cell edge and one from the right, each as wide as `[wells] window`. For sky130 that is 1.27 um, nwell.2a of the kit's KLayout deck `sky130A_mr.drc`, the widest well or implant rule that reaches across a junction, beside nwell.1 (0.84 um) and nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1, hvtp.2, lvtn.1a and lvtn.2 (0.38 um). For the well each window also takes in the overhang past the cell edge, and in a cell narrower than one window both windows cover the whole cell. Inside each window the band must cover the full window width from its stated lower edge to its stated upper edge, so a notch near the cell edge is judged by its deepest point.

| kind | meaning |
|---|---|
| edge | the band's edge in a window is at another y than stated |
| short | the band does not reach across a window, for example because it stops short of the cell edge |
| outside | the layer lies in a window outside its stated bands |
| split | the band is not one connected piece from the left window to the right |
| tap | a tap cell's tap diffusion differs from its stated p-tap and n-tap |

Each finding names the window in which it was found. A band must be one piece from side to side, because a row tap reaches the cells beyond only through a continuous well, and a cell with its nwell cut over a strip wider than the nwell spacing is clean in DRC alone and at every junction. Notches and islands inside the cell beyond both windows are not reported, because DRC judges them. The rails and bands are taken from the site of the cell's height, as for the rails check. A well-tap cell (LEF CLASS CORE WELLTAP) is judged by the bands that `[tap_cells]` states for it, and one that the template does not name is listed as not checked, because its implants follow its own tap columns rather than the row.

### Pins against the layout

The lef check follows each pin from its labels. A label seeds a net, at any depth of the cell's hierarchy, and the net grows through the conducting layers and the cuts that the template names with networkx: li1 and the metals, poly, diffusion and tap, through licon, mcon and the vias. A device body cuts its conductor in two, so that a net never runs through a transistor or a resistor. A poly gate cuts the diffusion under it, and in the kit templates the poly resistor markers (66/13 and 66/15, as in the tie cell conb_1) cut their poly and the short markers of li1 and the metals (67/15 to 72/15, as in the probe cells) cut their metal. No net is followed through a well, and the drawn area of a device body needs no LEF pin or OBS over it. Labels below a child cell that is itself a LEF macro are left out, because they name that macro's nets (the kit's spare-cell macro is built of library cells).

On every routing layer on which the LEF pin has shapes, the pin must equal the net's drawn shapes there. The net's shapes on other layers must lie under the OBS, as must every other drawn shape of the routing layers. A body pin on a well that the GDS draws (nwell) must lie inside the drawn well. Neither sr16 nor the kit libraries draw pwell, so a pwell pin needs only its label. A pin that lies on the well layers alone is a body pin, whatever its USE, and the lef check reports one whose USE is not POWER or GROUND (pin-use).

## Templates

A template is a TOML file that states one library's row. `templates/sr16.toml` states the sr16 row (see [template.md](template.md)), and `templates/sky130_fd_sc_hd.toml`, `templates/sky130_fd_sc_hdll.toml` and `templates/sg13g2_stdcell.toml` state the rows of the kit libraries and of IHP's library as their own files show them. Paths in `[files]` are relative to the template file and may name `$PDK_ROOT`.

The kit reads every key of a template, and it refuses with exit 2 and the key's name a key that no check reads, so every line you write changes what the kit does. A misspelt key is refused, and so is a key that describes the library but that no check uses (a site's class, the rails' cut pitch, a track set that no pin access crosses, a layer that nothing names).

| table | what it states |
|---|---|
| `[files]` | `lef` and `gds`, lists of paths or patterns |
| `[layers]` | the GDS `[layer, datatype]` of every layer that a role or a check names, under its LEF name |
| `[roles]` | the layers of the row's parts (see below) |
| `[label_layers]` | where the GDS keeps the pin labels of each layer |
| `[sites.NAME]` | width and height of each site, and for a site other than the row's its own `rails.centre`, `rails.under`, `well.bands` and `implants` where it has them |
| `[row]` | the row's site, and optionally `tracks`, the row's height in Y tracks of the rail layer |
| `[rails]` | rail layer, width and centre of each supply, and the under-rail layer and width |
| `[tracks]` | offset and pitch of each track set that a pin access crosses or `row.tracks` counts |
| `[pins]` | the layers a signal pin may lie on, `min_access_points`, and for each layer a `[pins.access.LAYER]` table with its contact cut and the vertical and horizontal track layers |
| `[cuts]` | for each cut, the layers it `joins`, and the `size` of its square where a pin access lands it |
| `[lef]` | routing and conducting layers, the device bodies that cut a conductor, the layers of body pins, and those of them that the GDS draws |
| `[wells]` | the width of the window at each cell side |
| `[well]` | the row's well band (`bottom`, `top`), its side `overhang`, and optionally `min_width` |
| `[implants]` | the bands of each implant layer as y pairs |
| `[tap_cells.NAME]` | a tap cell's own implant bands and tap diffusions |

The checks find the row's layers by their role, never by a fixed name.

| role | layer |
|---|---|
| `boundary` | the cell outline, compared with the LEF SIZE |
| `well` | the drawn well whose band the wells check judges |
| `implants` | each implant whose bands the wells check judges |
| `tap` | the tap diffusion of the tap cells, given only where `[tap_cells]` names one |

Each role's layer must be drawn by at least one cell of the GDS files, so a wrong layer number stops the run rather than giving a finding on every cell. The template also checks its own numbers where you give them. `row.tracks` times the rail layer's Y pitch must equal the row's site height, and `well.min_width` must not exceed the narrowest well that the template lets a cell draw, one site plus the overhang at both sides, or the band's height.

### Writing a template for another library

`templates/sg13g2_stdcell.toml` was written from IHP's own files in the order below, and you can follow the same steps for any library.

1. Give the cell LEF and the GDS in `[files]`. A LEF that holds the SITE (sg13g2_stdcell.lef holds CoreSite) is enough, because the kit reads no tech LEF.
2. Name each layer in `[layers]` as the LEF names it (Metal1, Via1), because the kit looks LEF layers up there, and take the GDS numbers from the PDK's layer map (sg13g2.lyp in `libs.tech/klayout/tech`). The boundary is the layer the cells draw their outline on, prBoundary 189/4 here and not the drawing purpose 189/0.
3. Fill `[roles]`. IHP draws its well on NWell and its p+ implant on pSD, and no cell draws nSD, because n+ is wherever pSD is not. The library has no tap cells, since every cell ties its wells through Activ under its rails, so the template has no `tap` role.
4. State the site and the row from the LEF's SITE (0.48 by 3.78 um), and the rails from a plain cell's VSS and VDD pins (Metal1, 0.44 um wide, centred on the cell edges). IHP cells have no local interconnect, so there is no `[rails.under]`.
5. Take the tracks from the PDK's tracks file (`libs.tech/librelane/sg13g2_stdcell/tracks.info`). A signal pin lies on Metal1 and takes a 0.19 um Via1 (the cut of the tech LEF's vias) where a Metal2 column crosses a Metal1 row. One cell, sg13g2_sdfbbp_1, brings its pin D up to Metal2 as well, so Metal2 is a pin layer too, reached by a Via2 from a Metal3 row. Note that ORFS's own ihp-sg13g2 platform sets other Metal1 and Metal2 pitches.
6. List the cuts and what they join. Cont joins GatPoly, Activ and Metal1, and since one Activ layer draws both the devices and the taps, Activ is the only diffusion conductor, cut by GatPoly where a gate crosses it.
7. Read the well and implant bands from a few plain cells (inv_1, fill_1, a21o_1) with klayout.db. The window is the widest well or implant rule of the PDK's deck that reaches across a junction (NW.b1, 1.80 um, in IHP's KLayout deck), and `well.min_width` is the well's minimum width rule (NW.a, 0.62 um).
8. Run `sound-rows qa` on the template. An exit 2 names the key to fix. Then draw and label a sample of the findings (see below) before you trust a kind, because a kind whose findings are mostly false shows a template that does not yet state the row as the library draws it.

## Results

On sr16 every check reports no finding. The reports of the kit libraries are [reports/qa-sky130_fd_sc_hd.md](../reports/qa-sky130_fd_sc_hd.md), [reports/qa-sky130_fd_sc_hdll.md](../reports/qa-sky130_fd_sc_hdll.md) and [reports/qa-sg13g2_stdcell.md](../reports/qa-sg13g2_stdcell.md), which `make qa-kits` writes with the run's time and commit. Each ends with a precision sample: up to 3 findings of each check and kind and 10 more from the rest, drawn with the seed in `reports/qa-LIBRARY.labels.toml` and labelled true or false by reading the cell's LEF and GDS. A finding is true when the drawing shows what it says, read against the row as the library draws it. The labels file holds each label with one line of evidence, and a note for each kind whose findings need one. To label again after a change of the kit, run

```
python -m soundrows.qa.sample templates/sky130_fd_sc_hd.toml build/qa/sky130_fd_sc_hd/findings.json reports/qa-sky130_fd_sc_hd.labels.toml
```

which prints every drawn finding with its label and the geometry of the cell where the finding points, and exits 1 while a drawn finding has no label. `tests/test_qa_kits.py` fails when the committed seed draws a finding that the labels file does not hold.

The table gives the findings by kind of the run on commit 6217b16, before the checks judged the row as the libraries draw it, and of the run that the reports name (commit 6763356), both with `sound-rows qa` on the library's template.

| check | kind | hd before | hd after | hdll before | hdll after |
|---|---|---|---|---|---|
| grid | gds-off-grid | 1 | 1 | 0 | 0 |
| grid | pin-layer | 58 | 2 | 44 | 2 |
| grid | pin-off-track | 146 | 160 | 4 | 10 |
| site | height | 7 | 7 | 8 | 8 |
| rails | short | 7 | 0 | 4 | 0 |
| wells | edge | 130 | 115 | 97 | 71 |
| wells | short | 43 | 16 | 21 | 16 |
| wells | outside | 31 | 1 | 23 | 4 |
| wells | split | 0 | 1 | 0 | 0 |
| lef | no-boundary | 10 | 10 | 0 | 0 |
| lef | size | 7 | 7 | 0 | 0 |
| lef | pin-shape | 3 | 7 | 2 | 0 |
| lef | pin-label | 2 | 0 | 2 | 0 |
| lef | obs | 2 | 0 | 2 | 0 |
| lef | pin-use | 0 | 0 | 0 | 1 |
| all | | 447 | 327 | 207 | 112 |

The sample holds 34 true findings of 36 on hd and 26 of 28 on hdll. Every kind reaches 9 in 10 but one. The pin-layer findings of both libraries are the probe cells probe_p_8 and probec_p_8, whose output X lies on the upper metals on purpose, so all four are labelled false. The template allows signal pins on li1 and met1, as both libraries draw every other cell, and the findings stay in the reports with that note. Most true wells findings matter little, because the kit libraries draw their implants around the devices and a step in an implant edge between two cells breaks no implant rule. The grid check finds more pins without an access point than before, because a pin now needs a crossing of two tracks that holds its contact (sky130_fd_sc_hd__o211a_4 A1 passed the old test of each direction alone).

A first labelling of the sample found 24 of 42 hd findings and 25 of 33 hdll findings true, and its false findings showed three more things the checks misread. The probe cells mark metal resistors with short markers (72/15), which the lef check followed as wire and counted as bare metal, so the metal short layers are now device bodies whose area no LEF pin or OBS needs to cover. Six of hd's two-row level shifters are well-tap cells (LEF CLASS CORE WELLTAP) with tap columns of their own, so a well-tap cell whose own bands the template does not state is listed as not checked by the wells check. hdll's clkbuf_1 gives its VPB body pin no USE, which the grid check read as a signal pin on no pin layer, so a pin that lies on the well layers alone is a body pin and its missing USE is a lef finding (pin-use).

On sg13g2_stdcell (84 cells, commit d0a8300, the run that its report names) the kit took 1.5 s and gave 43 findings: 11 pin-off-track, 14 wells edge, 10 wells outside and 8 lef pin-shape. All 22 findings of its sample are true. The pins sampled are Metal1 pads narrower than the 0.48 um Metal2 pitch, the well findings are steps of the NWell and pSD edges 0.74 um or more in from the cell side, and the pin-shape findings are the RESET_B jumper of the reset flip-flops, which the LEF draws as OBS. A first labelling found one finding false, the Metal1 part of sg13g2_sdfbbp_1 D, which also lies on Metal2, so the template now lists Metal2 as a pin layer. The change of the templates to roles and read keys left the findings of sr16, hd and hdll as they were, finding for finding (`sound-rows qa` on each template before and after, `findings.json` compared).

`make test` runs the kit on sr16 and on the three other libraries in its other-cells stage. The sr16 run must report nothing, and the other libraries' runs must end with exit 0 or 1.

The abutment and pin-access checks of the QA kit are not built yet.
