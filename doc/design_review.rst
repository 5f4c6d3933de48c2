Design review
=============

:Findings: DR-1 to DR-30, DR-32 to DR-36

The design review of the sr16 architecture, with its later rounds, numbers its findings
from DR-1 on, and each finding was fixed in the architecture itself. The table below
follows the findings named in the Findings field above into the project, and a finding is
added to the field when its row is written. For each finding the table gives the case that
fails without the fix, its severity, what the project does about it, and the test or run
that shows the fix holding. Where nothing shows it yet, the last column names the row of
``signoff/pending`` that keeps it open.

A finding is of high severity when, left alone, it lets a broken cell or a wrong figure
pass. It is of medium severity when it makes a check or CI fail on a sound library, or
breaks the time budget, without letting a fault through. It is of low severity when it
only costs time.

The Findings field holds single findings (DR-5) and ranges (DR-1 to DR-25), separated by
commas and in rising order. Keys in the last column are rows of ``signoff/pending``, and
file names are paths in this repository. ``tests/test_design_review.py`` reads the field
and the table, and fails when a finding of the field has no row, a row names a finding
outside the field, a cell is empty, or a named row, test or document does not exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - In a ten-transistor full adder the carry multiplexer is selected by the unrestored
       GDI node H, which settles near its restorer's switching point, so COUT reads 1
       instead of 0 at ss -40 C for A = 0, B = 0, CIN = 1.
     - high
     - H and its complement are restored before they select anything (rule 2 of the
       architecture's Circuits section). sr16_fagdi_1 is not drawn yet, and its level
       budget goes into ``doc/circuits.md``.
     - ``brief:cell:sr16_fagdi_1``, ``brief:circuits``, ``sr16:spec:fagdi_1_*``
   * - DR-2
     - The CI shares add up to 55 of 60 minutes on 8 cores, and characterisation and the
       block alone take about 60 minutes on 2 cores, so CI fails when the machine
       shrinks.
     - medium
     - Budgets are kept in CPU-minutes with 2 cores as the design case. Every
       ``make test`` stage prints its wall and CPU time, and the figures are measured on
       8 cores and under ``taskset -c 0,1`` in ``doc/budget.md``. The routed row test
       block (``make block`` on commit 2b0e491) took 47 to 52 s of wall time and 50 to
       56 CPU-s on 8 cores, and 51 to 54 s and 52 to 54 CPU-s under ``taskset -c 0,1``,
       against a share of 10 CPU-minutes. The whole library is not budgeted from
       measurements yet.
     - ``tests/test_stage.py::test_passing_stage_reports_wall_and_cpu``, the runs named in
       ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-3
     - ``make test`` characterises every cell before it routes the block, so a broken
       central cell shows only after all the work on later cells.
     - low
     - ``make test`` runs in stages, each a separate recipe line that stops the run with
       the stage's exit code, central cells first. The routed block (``make block``)
       follows the views, characterisation and tests of the central cells. The
       other-cells stage comes after the block and before signoff. It holds the QA kit
       on sr16 and on the kit libraries, and no other cell is drawn yet.
     - ``tests/test_stage.py::test_failing_command_keeps_its_exit_code``, the stage
       order in ``make test`` as CI runs it
   * - DR-4
     - If FA2 of sr16_cmpr42_1 takes X4 and CIN on inputs that are symmetric in the
       circuit, a layout with the two swapped has the same graph and arcs, so LVS matches
       and the planted swap fault survives.
     - high
     - X4 drives gates and CIN drives diffusion only in FA2, and ``doc/circuits.md``
       records the mapping. The cell and its fault are not built yet.
     - ``brief:cell:sr16_cmpr42_1``, ``brief:fault:cmpr42_swap_x4_cin``
   * - DR-5
     - In a plain GDI AND the pfet-passed low is 0.74 V at ss 100 C against a restorer
       switching point of 0.81 V, and at ss -40 C it lies above the nfet-passed high, so
       no restorer separates the levels.
     - high
     - Every node that reaches a restorer is degraded on one side only, restorers are
       skewed and kept, each node has a level budget at tt, ss 100 C and ss -40 C, and the
       sizing study runs at both ss temperatures. sr16_and2_1's node gdi is degraded only
       high, and a pfet gated by B restores it, and ``doc/circuits.md`` holds its level
       budget from the sizing study. sr16_ha_1's carry is the same, and its XOR node is
       driven by transmission gates, so it reaches both rails. sr16_fagdi_1 is not drawn
       yet.
     - the rows and2_1_high, and2_1_low, and2_1_mismatch, ha_1_high, ha_1_low and
       ha_1_mismatch in CI's ``signoff run signoff/sr16.toml``, ``doc/circuits.md``,
       ``brief:circuits``, ``brief:study:sizing``
   * - DR-6
     - The kit's ``sky130A_mr.drc`` leaves its FEOL, BEOL and OFFGRID groups off by
       default, so a pair with a 0.05 um met1 gap across the junction gives a report with
       no categories, which reads as clean.
     - high
     - Every QA abutment run sets ``feol``, ``beol`` and ``offgrid`` to 1, and a report
       with no rule categories is exit 2. The QA abutment check, its junction spacing case
       and the fault are not built yet.
     - ``brief:qa:abutment``, ``brief:fault:junction_spacing``
   * - DR-7
     - A tap needs nsdm over its n-tap and psdm over its p-tap, the reverse of a logic
       cell's bands, so a template with one implant edge reports every tap and every
       junction with a tap.
     - medium
     - The template states the tap cell's own bands (``doc/template.md``,
       ``templates/sr16.toml``), and sr16_tap_1 is drawn with them. The template test
       holds the bands equal in ``templates/sr16.toml`` and ``layout/template.tcl`` and
       checks that each tap lies in the implant of its own well. It does not read
       ``doc/template.md``. The QA wells check judges a tap cell by its own bands and tap
       diffusions, and the kit templates state the bands of the kits' taps the same way.
       The abutment check, where a tap meets its neighbours, is not built.
     - ``tests/test_template.py::test_tap_bands``,
       ``tests/test_qa_wells.py::test_tap_band_edge``,
       ``tests/test_qa_wells.py::test_tap_diffusion_moved``,
       ``tests/test_qa_kits.py::test_kit_tap_judged_by_its_own_bands``, signoff's drc and
       abutment in CI's ``signoff run signoff/sr16.toml``, ``brief:qa:abutment``
   * - DR-8
     - In sky130_fd_sc_hd ten cells have no boundary shape, seven are two rows high and
       four use unithddbl, and in sky130_fd_sc_hdll every cell sits below two wrapper
       cells, so reading top cells checks none of the 332 macros and reports nothing.
     - high
     - The QA kit finds cells by LEF name at any depth and flattens them, reports a
       missing boundary as a lef finding and takes the cell at its LEF SIZE, checks a
       cell on another site against that site and lists it, and lists GDS cells with no
       LEF macro as not checked. The tests run the kit on both kit libraries and compare
       its counts with their own reading of the LEF and GDS.
     - ``tests/test_qa_kits.py::test_every_kit_cell_checked``,
       ``tests/test_qa_kits.py::test_hd_cells_with_no_boundary``,
       ``tests/test_qa_kits.py::test_hd_double_height_cells``,
       ``tests/test_qa_kits.py::test_hdll_double_height_muxes``,
       ``tests/test_qa_kits.py::test_kit_cells_not_in_lef``,
       ``tests/test_qa_inputs.py::test_macro_below_a_wrapper_cell``
   * - DR-9
     - Pin B of a GDI AND draws 0.40 fF with A = 0 and 3.96 fF with A = 1, so a
       capacitance taken at one side state understates the load tenfold, and a block
       cross-check against summed Liberty arcs repeats OpenSTA and can't see it.
     - high
     - The characteriser measures every input's capacitance in every side state and
       writes the largest, tested in both orders. sr16_and2_1 keeps both inputs off
       diffusion: B drives only its input inverter, whose output bn feeds the pass nfets,
       and A drives only gates. sr16_ha_1 feeds both transmission gates from its own
       inverters, so B drives only gates, and the spec row ha_1_a_sum_in_use holds A to
       SUM to its table with B from every sr16 output. The critical path is to be
       compared with an ngspice run of its extracted cells with real drivers and routed
       loads, which is not built yet.
     - ``tests/test_char.py::test_pin_capacitance_is_the_largest_over_side_states``,
       ``tests/test_char.py::test_largest_capacitance_is_chosen_in_either_order``,
       ``tests/test_inuse.py``, bench ``use_ha_1`` in ``signoff/sr16.toml``,
       ``brief:cross:critical-path``
   * - DR-10
     - With the slowest side state in every table, the library needs about 28,000
       transients at three corners, about 3.5 CPU-hours with a model load in every deck,
       far over the characterisation share.
     - medium
     - One model load a process, decks split by side state, every state run at five
       table points and the slowest swept in full, and a time step bounded by the slew,
       each with a test. A process loads only the continuous part of the kit's model
       section, which gives the same figures in 0.2 s instead of 8 s. The library is
       still estimated at 309 to 1,040 CPU-minutes, almost all of it in transients, so
       the share is not met.
     - ``tests/test_char.py::test_screen_sweeps_only_chosen_states``,
       ``tests/test_char.py::test_table_point_agrees_with_a_1ps_step``,
       ``tests/test_char.py::test_subset_of_the_model_section_gives_the_same_figures``,
       ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-11
     - Abutment over the two kit libraries is about 1.2 million ordered pairs in both
       flips, about 3 CPU-hours, and grouping by edge profile saves under a fifth.
     - medium
     - sr16 is checked in full in every CI run, the kit libraries in full by
       ``make qa-kits`` with a committed report that names its run, and CI runs the kit
       code on a fixed, listed set of their cells. None of it is built yet.
     - ``brief:qa:abutment``, ``brief:qa:kit-reports``
   * - DR-12
     - signoff runs one ngspice process per mismatch sample, and the 400 samples of the
       swing rows cost about 80 to 140 CPU-minutes before its other checks, a share no
       budget held.
     - medium
     - signoff's run is measured on 8 and 2 cores as each part lands, each swing bench is
       one transient through every vector, and no spec row is cut. With sr16_and2_1 and
       its 100 samples, the whole run on commit cb84316 took 39 s and 197 CPU-s on 8
       cores and 87 s and 164 CPU-s on 2, and the 103 runs of its swing bench 90 to 102
       CPU-s of that.
     - the runs named in ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-13
     - The 2-core case is three to four times over the 60 minutes.
     - medium
     - As DR-2, with every KLayout run on one thread, flow core counts from ``nproc`` and
       each CI stage printing its CPU time. ``make block`` gives ORFS ``NUM_CORES`` from
       ``nproc``, and its one KLayout run (the GDS merge) has one thread. The block took
       50 to 56 CPU-s on 8 cores and 52 to 54 CPU-s on 2, so its wall time hardly
       changes with the core count.
     - ``tests/test_stage.py::test_passing_stage_reports_wall_and_cpu``, the runs named
       in ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-14
     - A sizing study run one sample a process costs about 10 CPU-hours, and a fault that
       rebuilds the whole project in its copy costs about 20 minutes, and neither had a
       budget.
     - medium
     - Studies run their samples inside one ngspice process as targets outside
       ``make test``, with reports that name their run, and each fault has a narrow build
       and a narrow command. The five QA faults of step 1 rebuild only the patched
       cell's views, or nothing where the patch is to a committed LEF, and run one QA
       check on that cell. signoff's faults check took 13 s for all five in CI's
       ``signoff run signoff/sr16.toml`` on commit dc5810f. The swing faults strong_keeper
       and restorer_wrong_gate each rebuild only sr16_and2_1's GDS and run one spec row,
       and the seven faults took 22 s in CI's signoff run on commit 432a2b5. The
       device-length study and the pass-device study of sr16_and2_1 run in
       ``make studies``, the latter with ten copies of the cell a deck, in 942 s and
       7,402 CPU-s on 8 cores for 1,600 runs on commit b1764de.
     - signoff's faults check in CI's ``signoff run signoff/sr16.toml``,
       ``brief:study:*``, ``brief:fault:*``
   * - DR-15
     - A swing bench that visits the vectors of sr16_and2_1 once in the order 00, 01, 10,
       11 changes the internal node once, so a mismatch sample whose keeper overpowers the
       pass path still prints ok = 1.
     - high
     - Each swing bench is one continuous transient that enters every vector with each
       keeper node first at the opposite level, wherever an input change can do so, and
       judges logic and level after every step. ``benches/swing_and2_1.sp`` walks the
       vectors 00 01 00 10 00 11 01 10 01 11 10 11 00, so that every other vector is
       entered from 11, where gdi is low, and 11 from each of them, and it judges X at the
       end of every vector. The planted fault strong_keeper adds a keeper that holds gdi
       against the pass path, and the row and2_1_high must catch it.
       ``benches/swing_ha_1.sp`` walks the same vectors and judges SUM and COUT after
       every step.
     - ``benches/swing_and2_1.sp``, ``tests/faults/strong_keeper.patch`` in signoff's
       faults check, ``benches/swing_ha_1.sp``, ``brief:bench:swing``
   * - DR-16
     - A poly end 0.08 um above y = 0 is legal alone and in every side-by-side pair, but
       faces the same shape 0.16 um away across the VGND rail in the FS row below, where
       0.21 um is needed.
     - high
     - The QA abutment check stacks N and FS pairs sharing each rail at every site offset
       and both flips, and the fault stacked_rows plants such a poly end. Neither is
       built yet. The same kind of fault was met on the first cells, where the tap bands
       met the opposite implant across the VPWR rail, and the template now runs every
       implant band 0.19 um past its rail edge.
     - ``brief:qa:abutment``, ``brief:fault:stacked_rows``, signoff's abutment in CI's
       ``signoff run signoff/sr16.toml``
   * - DR-17
     - Measured with only sr16_and2_1 and sr16_ha_1, signoff's 200 samples look
       affordable, and sr16_fagdi_1 and sr16_cmpr42_1 later break the 60 minutes.
     - medium
     - The share for all 400 samples is reserved now at 7 CPU-seconds a sample, from the
       model load measured by ``make model-load``, and the other shares are set from what
       remains. The first 100 samples, those of sr16_and2_1, cost under 1 CPU-s each in
       signoff's own run on commit cb84316.
     - the budget in ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-18
     - The best that any screen can do is the whole library at three corners with a time
       step bounded by the output edge and one swept state a timing group. sr16_cmpr42_1
       alone then needs 2,058 sweep transients, 1,440 screen transients and 160
       capacitance runs a corner, and the library costs about 49 CPU-minutes even if the
       screen were free, and 70 to 80 with the five-point screen, so no screen brings
       characterisation within its share.
     - medium
     - Not applied. ``doc/budget.md`` still gives characterisation a share of 24
       CPU-minutes against an estimate of 309 to 1,040 for the library, made with the
       present step, which follows the input ramp. The step bounded by the output edge was tried
       once and is not in the characteriser, and the share has not been set from the
       floor. The sweep of every side state of sr16_cmpr42_1 is named there as the other
       large term, and the miss is written down as open.
     - ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-19
     - With every stage exactly at its share on 2 cores, install, the flow and pytest
       run on one core and signoff on 1.7 to 1.8, so the 118 CPU-minutes of the
       architecture's earlier budget take about 68 to 78 minutes of wall time.
     - medium
     - ``make test`` prints the wall and CPU time of every stage, and the budget in
       ``doc/budget.md`` has a column of wall minutes on 2 cores. That column still
       takes the block flow, the QA kit and pytest at half their CPU-minutes, although
       the block took 50.7 to 53.8 s of wall time for 52.1 to 54.3 CPU-s under
       ``taskset -c 0,1`` and the QA kit runs as one process on one core. Its total of
       59 minutes is therefore too low.
     - ``tests/test_stage.py::test_passing_stage_reports_wall_and_cpu``,
       ``doc/budget.md``, ``brief:budget:2-cores``
   * - DR-20
     - When the first cell outside the central set lands, a block routed early with the
       central cells is not the block that signoff must judge, because signoff's routed
       check asks for every row cell as now drawn, and no later stage routes the block
       again.
     - medium
     - Not built. ``make test`` routes the block once, in its block stage before the
       other-cells stage, and ``doc/budget.md`` counts one flow run. Every drawn cell is
       central today, so the block holds them all. No stage after the other cells routes
       the block again.
     - ``brief:stage:block-every-cell``
   * - DR-21
     - The cause given for the 8 s load of the kit's model section, its legacy discrete
       models, is wrong. The ss section alone in a file of its own, discrete models
       included, loads in 0.4 s, so the time goes to the other sections of the kit's
       file.
     - low
     - The characteriser copies the lines of its own section out of the kit's file and
       leaves out the discrete models, and that load takes 0.2 CPU-s. It skips the other
       sections and the discrete models at once, so the project's own runs can't tell
       which of the two costs the time. The test in the last column gives the same
       figures as the whole section for one table point and the leakage of sr16_inv_2.
       The docstring of ``model_lines`` in ``src/soundrows/char/deck.py`` puts the time
       on the other sections, as measured.
     - ``tests/test_char.py::test_subset_of_the_model_section_gives_the_same_figures``
       for the figures. The stated cause is text, and no test holds it.
   * - DR-22
     - A kit fill cell with a poly end 0.08 um above its bottom edge, placed N over its
       own FS image, faces its mirror 0.16 um away across the rail, where poly.2 needs
       0.21 um. The deck reports it, but a junction leg with windows only at the left
       and right sides reports nothing, and the listed hd cells give no stacked marker
       that would show the gap.
     - high
     - None built. The QA kit has no abutment check and no junction leg, and
       ``make qa-kits`` writes no abutment report. No stacked fault is planted, in sr16
       or in a copy of a kit cell.
     - ``brief:qa:abutment``, ``brief:qa:kit-reports``, ``brief:fault:stacked_rows``
   * - DR-23
     - sr16 at step 3 and a listed set of 24 hd cells. The six cells of step 1 already
       give 528 stacked placements beside 144 side-by-side pairs, the planned library
       about 13,000, and the 24 hd cells 33,600 stacks, about 16 CPU-minutes of deck
       time and twice the QA share. The OpenROAD pin-access run has no share at all.
     - medium
     - Not applied. ``doc/budget.md`` still holds the architecture's share of 8
       CPU-minutes for the QA kit and pytest together, and neither stacked placements
       nor the pin-access cross-check has a row there. The QA stage measured 0.25
       CPU-minutes, with no abutment in it.
     - ``doc/budget.md``, ``brief:qa:abutment``, ``brief:cross:access-points``,
       ``brief:budget:2-cores``
   * - DR-24
     - sr16_inv_2 N over sr16_inv_2 FS at offset 0, where both VGND rails cover -0.24 to
       0.24 um and the nsdm bands overlap by 0.38 um as the template intends, fails a
       rule that same types meet edge to edge. Read loosely as touching, the same rule
       passes a 0.40 um rail beside a 0.48 um one, with a 0.04 um jog that no deck rule
       flags.
     - high
     - ``doc/template.md`` states that the bands of two rows overlap across a shared rail
       and that cells side by side abut at their boundaries. No meet rule is stated for
       each junction kind, and the abutment check that would apply one is not built. A
       rail narrower than stated is reported by the QA rails check in the cell itself,
       and the fault narrow_rail_neighbour plants one in sr16_fill_4 for signoff's
       faults check.
     - ``tests/test_qa_checks.py::test_rail_width``, signoff's faults check in CI's
       ``signoff run signoff/sr16.toml``, ``brief:qa:abutment``,
       ``brief:fault:narrow_rail_neighbour``
   * - DR-25
     - A listed set of hd cells with probec_p_8, where the deck gives 24 junction
       markers and the junction leg 20. The four extra are m5.2 pieces of one edge pair
       inside the leg's own markers, so a comparison box by box fails a sound list.
     - medium
     - None built. The QA kit has no junction leg and no listed set of kit cells, so no
       markers are compared yet.
     - ``brief:qa:abutment``, ``brief:qa:kit-reports``
   * - DR-26
     - A 0.42 um keeper pfet, whose off current at 0.15 um is only about 3 times that at
       0.18 um at tt 25 C and ss 100 C, about equal at ss 25 C and about half at ff and
       ss -40 C, because the models are binned by size. A leakage ratio measured on a
       wide pfet does not hold for it.
     - medium
     - The device-length study sweeps single pfets and nfets over the widths the library
       draws (0.42 to 2.52 um) at 0.15 to 0.20 um, at all five process corners and at
       -40, 25 and 100 C, and ``doc/circuits.md`` states the length rule with its ratio
       by width and corner. The study also found that the kit's models give other
       figures at 0.18 um outside ngspice's HSPICE compatibility mode, so every
       characteriser and study run now starts up as the kit's own ngspice setup does.
     - ``make studies``, whose run and commit ``doc/sizing.md`` names,
       ``doc/circuits.md``, ``tests/test_sizing.py``,
       ``tests/test_char.py::test_runs_start_up_as_the_kit_does``
   * - DR-27
     - sr16_and2_1 as first drawn, its keeper gated by X, at ss -40 C and 1.6 V with 2 ns
       vectors and 100 mismatch samples: 93 keep the swing, X stays at up to 22% of VDD
       at the end of a step, and the keeper takes about 1.9 ns to restore gdi while the
       restorer draws static current.
     - high
     - The restoring pfet is gated by B, which turns it on at AB = 10, where the pass nfet
       leaves gdi degraded, and off at AB = 11, where gdi is pulled low, so gdi never
       waits for X (the full-swing GDI form, rule 2 of the architecture's Circuits
       section). The pass-device study compares the pfet gated by X and by B on the
       first drawing and on the cell as drawn now, at tt, ss 100 C and ss -40 C with 100
       mismatch samples each. ``doc/circuits.md`` states the form.
     - ``make studies``, whose run and commit ``doc/sizing.md`` names,
       ``doc/circuits.md``, the rows and2_1_mismatch and and2_1_high_cold in signoff's
       spec check, ``tests/faults/strong_keeper.patch`` in signoff's faults check
   * - DR-28
     - sky130_fd_sc_hd__sdfrtp_2, whose psdm starts at the stated 1.355 um at both cell
       edges and is notched up to 1.935 um only inside the cell. A wells check that takes
       the narrowest band across the whole width reports the edge at 1.935, and all 14
       wells findings of a labelled sample of hd and hdll were false in the same way.
     - medium
     - The wells check judges each band in a window at the left and at the right edge,
       1.27 um wide (nwell.2a, the widest well or implant rule of the kit's deck that
       reaches across a junction). Notches and islands beyond both windows are left to
       DRC. ``doc/qa.md`` names the rules and the width.
     - ``tests/test_qa_wells.py::test_notch_beyond_both_windows_is_clean``,
       ``tests/test_qa_wells.py::test_notch_at_the_window_edge``,
       ``tests/test_qa_wells.py::test_psdm_worst_notch_in_one_window``,
       ``tests/test_qa_kits.py::test_notch_inside_a_cell_is_not_a_band_edge``, the
       precision sample in ``reports/qa-sky130_fd_sc_hd.md`` from ``make qa-kits``
   * - DR-29
     - A kit template that does not state the row as the library draws it: a met1 signal
       pin drawn so on purpose (sky130_fd_sc_hd__sdfrtp_2 RESET_B) reported as a pin
       with no li1 shape, labels on the met3 and met5 label purposes reported as missing,
       the middle rail of a two-row cell reported as a short one-row rail, an li1 piece
       joined to its pin through licon and poly reported as a LEF pin that differs from
       the layout, and every pin of a library that keeps its labels in a child cell
       reported as unlabelled. A labelled sample found 16 of 45 findings true.
     - medium
     - The template lists the pin layers with the contact and tracks of each, every label
       purpose, and the rails and bands of each site, with the under-rail only where the
       library draws one. Pin nets follow poly, diffusion and tap through licon, and a
       poly resistor marker cuts its poly. Labels are read at any depth, except those of
       a child cell that is itself a macro. Each kit report carries a precision sample,
       labelled by reading the cells, with a command that prints it again.
     - ``tests/test_qa_grid.py``, ``tests/test_qa_lef.py``, ``tests/test_qa_checks.py``,
       ``tests/test_qa_kits.py::test_met1_pin_drawn_on_purpose``,
       ``tests/test_qa_kits.py::test_probe_labels_on_met3_and_met5_purposes``,
       ``tests/test_qa_kits.py::test_middle_rail_of_two_row_cells``,
       ``tests/test_qa_kits.py::test_pin_joined_through_poly``,
       ``tests/test_qa_kits.py::test_committed_sample_is_labelled``,
       ``tests/test_qa_sample.py``
   * - DR-30
     - sky130_fd_sc_hd__o211a_4 A1, a U-shaped pin whose vertical tracks fit a contact
       only in its bar and whose horizontal tracks fit one only in its legs. Tested apart,
       the two directions pass a pin that no contact can reach, and 14 hd pins are like
       it.
     - high
     - The grid check counts crossings of a vertical and a horizontal track at which the
       contact's square lies wholly inside the pin, with the code that the pinaccess
       check will use to count access points (``src/soundrows/qa/access.py``).
     - ``tests/test_qa_grid.py``,
       ``tests/test_qa_kits.py::test_pin_with_no_track_crossing``, the planted fault
       pin_off_track in signoff's faults check
   * - DR-32
     - With the restoring pfet on B, gdi is pulled up by MPG on A in parallel with that
       pfet and pulled down by the pass nfet on A in series with the inverter's nfet on
       B. Every size then keeps the swing in every sample, so a study that sizes for
       energy alone drives the pass nfet to the minimum width and length.
     - medium
     - The study sizes the pass nfet, the restorer and the input inverter again for
       energy and area, with each delay no worse than the first drawing's, and offers the
       pass nfet only widths and lengths above the minimum, ranked by the energy and by
       the spread of the delay under mismatch at ss -40 C. ``doc/circuits.md`` says
       plainly that the cell is a CMOS NAND, whose stack node the input inverter also
       drives, followed by an inverter.
     - ``make studies``, whose run and commit ``doc/sizing.md`` names,
       ``doc/circuits.md``, ``tests/test_sizing_gdi.py``
   * - DR-33
     - A restoring pfet gated by bn is on at AB = 11 and fights the pass path, and one
       gated by A is off exactly where gdi is degraded. The first sr16_and2_1 passed its
       nominal walk at ss -40 C with X at 0.08% of VDD while drawing 11 uA.
     - high
     - The restoring device is on in every state in which the node would be degraded and
       off in every state in which it is driven to the other rail (``doc/circuits.md``).
       The swing bench prints the cell's supply current at each judge point, from a
       supply of its own, and the project's own rows and2_1_supply and
       and2_1_supply_cold bound its largest value at 1 uA. The planted fault
       restorer_wrong_gate gates the restoring pfet by bn, and in CI's signoff run on
       commit 432a2b5 the faults check saw and2_1_supply read 50 to 114 uA under it.
       strong_keeper adds an X-gated keeper to the full-swing cell, and and2_1_high read
       X at 0.0006% of VDD at AB = 11 under it.
     - ``benches/swing_and2_1.sp``, the rows and2_1_supply and and2_1_supply_cold in
       signoff's spec check, ``tests/faults/restorer_wrong_gate.patch`` and
       ``tests/faults/strong_keeper.patch`` in signoff's faults check
   * - DR-34
     - licon also lands on diffusion, and a diffusion runs unbroken under its gate, so a
       net that follows every conducting layer joins sr16_inv_2's Y to the nfet's drain,
       channel and source, and on to VGND and VPWR.
     - medium
     - The template names the device bodies that cut a conductor in two: poly cuts the
       diffusion under it, and in the kit templates the poly resistor markers (66/13,
       66/15) cut their poly, as in the kit's conb_1 tie cell, and the short markers
       (67/15 to 72/15) cut their metal, as in the probe cells. No net is followed
       through a well.
     - ``tests/test_qa_lef.py``,
       ``tests/test_qa_kits.py::test_tie_outputs_stop_at_the_poly_resistor``,
       ``tests/test_qa_kits.py::test_sr16_has_no_finding``
   * - DR-35
     - A two-stage cell with its nwell erased over a 1.3 um strip between the stages,
       clean in DRC alone (the nwell spacing is 1.27 um) and at every junction, with the
       stated bands in both edge windows. The cells to its right are then tied from one
       side only, up to twice the tap distance.
     - high
     - Each band must be one connected piece from the left window to the right, and a
       band that is not is a wells finding of its own kind (split). On sky130_fd_sc_hd it
       finds lpflow_lsbuf_lh_isowell_4, whose left nwell piece holds no tap.
     - ``tests/test_qa_wells.py::test_band_cut_in_two``,
       ``tests/test_qa_wells.py::test_band_cut_along_a_step``,
       ``tests/test_qa_wells.py::test_notch_that_leaves_the_band_connected``, the precision
       sample in ``reports/qa-sky130_fd_sc_hd.md``
   * - DR-36
     - lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4 and
       lpflow_lsbuf_lh_isowell_tap_4 of sky130_fd_sc_hd are 5.44 um high on the one-row
       site unithd, so a rule keyed on the double-height site still reports their middle
       rail as short.
     - medium
     - A cell's rails and bands are taken from the template site of its height, whatever
       site its LEF names. The site check still reports the height against the named
       site, because that is what the LEF says.
     - ``tests/test_qa_checks.py``,
       ``tests/test_qa_kits.py::test_middle_rail_of_two_row_cells``,
       ``tests/test_qa_kits.py::test_hd_double_height_cells``
