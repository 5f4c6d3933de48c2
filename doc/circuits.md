# sr16 circuits

The sr16 logic cells are static CMOS gates, and the arithmetic cells to come add GDI and pass-transistor networks with restoring inverters. Every device is a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 with its body on its rail (VNB on VGND, VPB on VPWR). This page gives the rules that each cell's devices follow and the reason for each.

## Device lengths

Draw every logic device at the length in this table. A logic device is one in a CMOS gate or in a restoring inverter that is off in some input state. The pass devices and keepers of the GDI and pass-transistor networks have their own sizing study.

| device | width | length |
|---|---|---|
| pfet_01v8 | every width | 0.18 um |
| nfet_01v8 | 0.84 um and wider | 0.16 um |
| nfet_01v8 | below 0.84 um | 0.15 um |

The rule comes from the device-length study in [sizing.md](sizing.md). The figures below are from its run on commit 74ceb8a, with the gate and source of each device at one rail and its drain at the other, at 1.8 V.

A pfet_01v8 at the minimum length of 0.15 um leaks far more than the kit's cells, which reach their leakage with pfet_01v8_hvt, a device that sr16 does not use. From 0.64 um up, a pfet at 0.18 um leaks 5.9 to 372 times less than at 0.15 um at 25 C and 100 C over all five process corners, and never more at -40 C. At tt and 25 C its on current is 20 to 24% lower, and the tall row has the room to give that back as width. In sr16_inv_2 this brings the leakage with A high from 667 pW to 3.5 pW, against 7.9 pW for sky130_fd_sc_hd__inv_2.

The ratio is a property of the wide model bins and does not carry over to narrow pfets, because the models are binned at 0.55 and 1.0 um. At 0.42 um the 0.18 um device leaks 2.9 times less at tt 25 C and 2.7 to 5.2 times less at 100 C, but more at -40 C on four corners and at ss and sf 25 C. There it leaks at most 4 pA, where the 0.15 um device leaks up to 3 pA, so the loss is small against the gain at 100 C. Narrow pfets therefore follow the same rule.

An nfet_01v8 leaks two to three orders less than a pfet of its width, but the nfet of the first sr16_inv_2 (1.3/0.15 um) still leaked 0.70 pW with A low against 0.55 pW for the kit cell. From 0.84 um up, an nfet at 0.16 um leaks 1.0 to 3.2 times less than at 0.15 um at every corner and temperature, for about 5% less on current. Below 0.84 um the longer nfet gains little (a 0.42 um device at most 2.2 times) or leaks more (a 0.55 um device up to 1.9 times at 25 C), so narrow nfets stay at 0.15 um.

### Binning and the kit's ngspice mode

The kit's models are written for ngspice's HSPICE compatibility mode, which the kit's own ngspice start-up file selects (`set ngbehavior=hsa`). Outside it, some bins give other figures: a 2.52/0.18 um pfet at ff, -40 C and 1.95 V leaks 2.78 pA, and in the kit's mode 0.0175 pA, which is also 160 times less than at 0.1795 um. The characteriser and the studies therefore start every ngspice run with the kit's start-up lines, as signoff does. At -40 C every figure of this kind is a few pA or less, so no rule above rests on it.

### Cells

| cell | pfet | nfet |
|---|---|---|
| sr16_inv_2 | 2.52/0.18 um | 1.45/0.16 um |
| sr16_tie_1 | 1.0/0.15 um | 0.65/0.15 um |

sr16_inv_2's pfet is the widest that its 3-site cell can hold in one finger, between 0.18 um inside the nwell edge and the gate end cap below the next row's mirrored poly. At 0.18 um it can't give back the first drawing's rise delay in full. The rise delay is 7% longer than the first drawing's, and still 3.4% below the kit cell's. The nfet width gives back the first drawing's fall delay. The input capacitance grew by 24% and the energy a cycle by 16 to 18% ([inv_2.md](inv_2.md)).

The rule does not reach sr16_tie_1. Its pfet drives HI with its gate on LO, and its nfet drives LO with its gate on HI, so each device is on in every state and neither has an off state to leak through.

## GDI cells

A p-substrate process has no free nfet body, so the GDI cells use the modified form, with every nfet body on VGND and every pfet body on VPWR. A pass device then passes one level badly, one threshold short of the rail and raised by the body effect: an nfet passes a degraded high and a pfet a degraded low. Each GDI or pass node that reaches a restorer must be degraded on one side only, over every input vector, and it drives nothing but its restorer. The restorer is an inverter, and a restoring pfet or nfet pulls the node to the full rail. That device must be on in every state in which the node would be degraded and off in every state in which the node is driven to the other rail. Where an input of the cell turns the device on in every state of the first kind and off in every state of the second, the device is gated by that input, so that the node never waits for the output (the full-swing GDI form). Otherwise it is gated by the output, as a keeper, and the restorer's switching point is skewed away from the degraded side. The level budget of every such node is in the table at the end of this section.

Every swing bench prints the cell's supply current at each point where it judges a level, and a row of the project's own bounds it (`and2_1_supply` in `signoff/sr16.toml`, at most 1 uA). A restoring device on the wrong gate fights the pass path in some state, and a level test alone passes whenever the pass path wins.

### sr16_and2_1

| device | function | W/L (um) |
|---|---|---|
| MPB, MNB | input inverter, bn = !B | 0.42/0.18, 0.84/0.16 |
| MPG | GDI pfet, G = A, P = VPWR | 0.64/0.18 |
| MNG | GDI pass nfet, G = A, N = bn | 0.84/0.16 |
| MPK | restoring pfet, gate B, VPWR to gdi | 0.64/0.18 |
| MPR, MNR | restorer, gdi to X | 1.0/0.18, 0.84/0.16 |

The cell is a GDI cell with G = A, P = VPWR and N = !B, so its node gdi is !(A & B), and the restorer gives X = A & B. The pass nfet alone would leave gdi degraded at AB = 10, where it passes bn's high one threshold short of VPWR. MPK is gated by B, which is low at AB = 10 and high at AB = 11, the only state in which gdi is pulled low, so it pulls gdi to VPWR without ever fighting the pass path.

With MPK on B the cell is, plainly, a CMOS NAND followed by an inverter. gdi is pulled up by MPG on A in parallel with MPK on B, and pulled down by the pass nfet on A in series with the input inverter's nfet on B, and the stack node between them is bn, which the inverter also drives high when B is low. gdi is therefore at a full rail in every state, and no current flows through the restorer once the inputs settle. The cell has 7 transistors, one more than the 6 of a CMOS NAND and inverter, and 15.01 um2 on 6 sites.

The first drawing gated MPK by X, as a keeper that acts once X has fallen. At ss -40 C that keeper waited about 1.9 ns for a ratioed X, and 93 to 95 of 100 mismatch samples kept the swing over 2 ns vectors (DR-27). Gated by B, every sample keeps it at every condition of the pass-device study, so the pass nfet, the restorer and the input inverter no longer need the cold margin for which they were drawn 1.8 um wide. They were sized again for energy and area, with each delay no worse than the first drawing's, and the pass nfet is still drawn above the minimum width and length (DR-32). The pass-device study in [sizing.md](sizing.md) picks the point with the least energy per output transition among those that keep every sample at every condition and meet the delays, then the least spread of the slowest delay at ss -40 C. Its first run, on the cell drawn with a 1.26/0.18 um restorer pfet, chose 1.0/0.18 um for 0.8 fJ less a transition, and the cell is drawn so. The run on that drawing chose the drawn point, where every sample keeps the swing at ss -40 C and B restores gdi in 275 ps in the median sample. The level budget below gives the margin that the pass nfet alone would leave, which is small at ss because nothing is sized for it any more. In the full-swing form that level is never reached, because MPK pulls gdi up as soon as B falls.

The other assignments were not taken. The plain GDI AND (G = A, P = VGND, N = B) is degraded on both sides, and in the design review (DR-5) its pfet-passed low lay above its nfet-passed high at ss -40 C, so no restorer separates them. An AND with G = !A, P = B and N = VGND is degraded only low, but its low comes through a pfet, whose threshold at ss -40 C is higher than the nfet's, and it needs a second inverter after the restorer for the polarity of X.

The cell takes 6 sites, one more than the 5 that were the aim. gdi joins the pass nfet's drain, the shared drain of MPG and MPK and the restorer's gate, and bn joins the nfet diffusion to MPB. In one row of gates the bn wire from the nfets up to MPB lies between gdi and the restorer's gate, so 5 sites would need a met1 jumper, and the cell keeps every internal wire on li1. The input inverter keeps B off every diffusion, and A drives only gates. A still draws more charge with B high, where X switches with it, than with B low, and the characteriser takes the larger. Every signal pin holds at least two access points (A two, B and X three each).

<!-- begin level budget -->
<!-- Generated by python -m soundrows.sizing.gdi (make studies); do not edit between these marks -->

The level budget of gdi in sr16_and2_1 below comes from the pass-device study in [sizing.md](sizing.md). This section was written by `python -m soundrows.sizing.gdi` on commit b1764de, in 942 s of wall time and 7402 CPU-s on 8 ngspice processes at once, 1600 ngspice runs in all.

The degraded level is gdi 2 ns after the step from AB = 11 to 10 with the restoring pfet off, which is the level that the pass nfet alone gives, and the switching point is that of the restorer alone with its input tied to its output, each over 100 mismatch samples. The margin is the degraded level less the switching point, and its worst is the lowest degraded level less the highest switching point. Mean over sigma divides the mean margin by the root sum of squares of the two sigmas, because the two levels are drawn in separate copies of the cell.

With the restoring pfet on, the restore time runs from the 50% point of B at the same step until gdi reaches 90% of VDD. Gated by X, the pfet is a keeper that only starts once the restorer has pulled X down from the degraded level, and until gdi is restored the restorer's pfet and nfet are both on, so the cell draws static current and X sits at a ratioed low. Gated by B, the pfet pulls gdi up as soon as B falls, so gdi is never left at the degraded level and the margin is what would remain without that pfet. The median counts a sample whose gdi does not reach that level within the 2 ns step as the slowest, and the last column counts those samples.

#### As drawn (restoring pfet gated by B)

| condition | degraded level, mean (V) | sigma (mV) | worst (V) | switching point, mean (V) | sigma (mV) | worst (V) | margin, mean (V) | worst (V) | mean over sigma | restore, median (ps) | not restored in the step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.078 | 22.9 | 1.031 | 0.810 | 15.0 | 0.850 | 0.268 | 0.181 | 9.8 | 159 | 0 of 100 |
| ss_100C_1v60 | 0.867 | 22.1 | 0.827 | 0.760 | 15.0 | 0.800 | 0.108 | 0.027 | 4.0 | 210 | 0 of 100 |
| ss_n40C_1v60 | 0.794 | 16.3 | 0.759 | 0.701 | 14.2 | 0.740 | 0.093 | 0.019 | 4.3 | 275 | 0 of 100 |

#### First drawing (restoring pfet gated by X)

| condition | degraded level, mean (V) | sigma (mV) | worst (V) | switching point, mean (V) | sigma (mV) | worst (V) | margin, mean (V) | worst (V) | mean over sigma | restore, median (ps) | not restored in the step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.120 | 7.7 | 1.098 | 0.739 | 6.8 | 0.757 | 0.382 | 0.341 | 37.0 | 448 | 0 of 100 |
| ss_100C_1v60 | 0.946 | 8.1 | 0.922 | 0.691 | 6.9 | 0.709 | 0.255 | 0.213 | 24.1 | 778 | 0 of 100 |
| ss_n40C_1v60 | 0.807 | 6.7 | 0.789 | 0.663 | 7.1 | 0.681 | 0.144 | 0.109 | 14.8 | 1922 | 43 of 100 |
<!-- end level budget -->

### sr16_ha_1

| device | function | W/L (um) |
|---|---|---|
| MPA, MNA | input inverter, an = !A | 0.42/0.18, 0.42/0.15 |
| MPB, MNB | input inverter, bn = !B | 1.0/0.18, 0.84/0.16 |
| MPG | GDI pfet of the carry, G = A, P = VPWR | 0.64/0.18 |
| MNG | GDI pass nfet of the carry, G = A, N = bn | 0.84/0.16 |
| MPK | restoring pfet of the carry, gate B, VPWR to gc | 0.64/0.18 |
| MPC, MNC | carry restorer, gc to COUT | 1.0/0.18, 0.84/0.16 |
| MPD, MND | B driver, bb = !bn | 1.0/0.18, 0.84/0.16 |
| MN1, MP1 | transmission gate, bb to xn while A is high | 0.64/0.16, 0.64/0.18 |
| MN2, MP2 | transmission gate, bn to xn while A is low | 0.64/0.16, 0.64/0.18 |
| MPS, MNS | sum restorer, xn to SUM | 1.0/0.18, 0.84/0.16 |

The carry is the GDI AND of sr16_and2_1 in its full-swing form, so gc = !(A & B) is at a full rail in every state and COUT = A & B. It has the same devices and sizes except the inverter's pfet on B, which is 1.0 um wide here because bn also feeds the second transmission gate and the B driver.

The sum is a GDI XOR with complementary pass devices. The node xn is A ? B : !B, which is !(A ^ B), and an inverter gives SUM. The transmission gates take B and !B from the cell's own inverters (bb and bn), never from the B pin. Each GDI pass device is doubled by its complement, so MN1 with MP1 and MN2 with MP2 are transmission gates, and xn reaches both rails in every state. The plain GDI XOR (G = A, P = B, N = !B) passes B through a pfet and !B through an nfet, so its node is degraded on both sides, which rule 1 forbids. A probe on schematic netlists, made before the cell was drawn and not among the project's own runs, found its nfet-passed high (0.84 V) below its pfet-passed low (0.87 V) at ss -40 C, so no restorer separates them. An XOR of nfets alone, or of pfets alone, is degraded on one side but needs a keeper on its node, and in the same probe the pfet form left its low at 0.86 to 0.90 V at ss -40 C. The transmission gates cost the inverter on A and two devices more than the plain form, and they kept the largest margin at every corner of that probe. With the B driver the cell has 17 devices, against 14 in sky130_fd_sc_hd__ha_1. The level budget below, from the project's own study, gives the figures of the cell as drawn.

B drives gates only (MNB, MPB and MPK), as A does. The first transmission gate passes bb, which the B driver MPD and MND makes from bn, so xn and the sum restorer's gate are charged from the cell's own supply whatever drives B, and the A-to-SUM delay in a block is the one in the Liberty. A gate that passed the B pin itself would charge xn through B's driver whenever A switched, and no table of the A arc can hold a delay that depends on another pin's driver. The spec row `ha_1_a_sum_in_use` of `signoff/sr16.toml` holds A to SUM to its table within 5% or 2 ps with B from sr16_and2_1, sr16_inv_2 and sr16_tie_1, and with three ha_1 on one B net (bench `use_ha_1`). In CI on c2d8443 its worst case used 0.113 of that bar, at ff_n40C_1v95. The driver puts two inversions between B and the first transmission gate, so B to SUM with A high is the slowest B arc.

The cell takes 13 sites (32.53 um2). Its layout keeps the carry of sr16_and2_1 on the left and the two output inverters beside it. MND and both transmission gates' nfets share one diffusion (VGND, bn, bb, A, xn, an and bn), and the transmission gates' pfets lie low in the well (bn, A, xn, an and bb), with MPD and the pfet of the A inverter under the VPWR rail. bb and bn therefore sit at opposite ends of the two diffusions, and three met1 jumpers carry bn, bb and A. Magic writes the jumper of A into its LEF pin, so pin A has met1 shapes beside its li1 pad.

The sizing study in [sizing.md](sizing.md) keeps both outputs' swing in every sample at every point it sweeps. Its own rule picks MPD at 0.64/0.18 um in place of the drawn 1.0/0.18 um, for 0.66 fJ (1.3%) less an output transition. The rule weighs SUM's delays only at the steps of the walk where the other input is low, and there MND, not MPD, drives xn. MPD charges xn only where A and B are both high, and the study's own restore times show it. With MPD at 0.64 um the slowest step of xn, B rise from 10 to 11, takes 451 ps at tt (worst sample), 639 ps at ss 100 C and 802 ps at ss -40 C, against 354, 507 and 591 ps as drawn. The datasheet's A rise to SUM with B high takes that path too, so the cell keeps 1.0 um. MPB at 0.64 or 0.84 um makes SUM's B fall more than 5% slower, and the rule refuses both. The drawn MNG 0.84/0.16 um keeps the level that the pass nfet alone gives gc with MPK off above the restorer's worst switching point (by 0.15 mV at ss -40 C, pairing the lowest level with the highest switching point), where 0.64/0.16 um leaves it 26 mV below. MPK restores gc in either case, so no row of the specification sees the difference.

<!-- begin sr16_ha_1 level budget -->
<!-- Generated by python -m soundrows.sizing.ha (make studies); do not edit between these marks -->

The level budget of gc and xn in sr16_ha_1 below comes from its pass-device study in [sizing.md](sizing.md). This section was written by `python -m soundrows.sizing.ha --jobs 7` on commit 7e458a3, in 6243 s of wall time and 42130 CPU-s on 7 ngspice processes at once, 1792 ngspice runs in all.

gc is the GDI node of the carry, restored by MPC and MNC into COUT. It is degraded only high, at AB = 10, where MNG passes the high of bn one threshold short of VPWR. MPK, gated by B, is on at AB = 10 and off at AB = 11, the only state in which gc is pulled low. Its degraded level is gc 2 ns after the step from AB = 11 to 10 with the gate of MPK tied to VPWR, the level that MNG alone gives. xn is driven through a transmission gate in every state, from bb while A is high and from bn while A is low. MPD and MND invert bn into bb, so both are full-rail nodes inside the cell and xn is degraded on neither side. Its budget is its high and low levels in the walk against the switching point of MPS and MNS into SUM.

Each figure is over 100 mismatch samples. The first table gives the worst level of each node in each input state over the walk of the swing bench. In the second, a level is the lowest high or the highest low of each sample over the walk, and the margin is the level less the switching point on the high side and the switching point less the level on the low side. The worst margin pairs the worst level with the worst switching point, and mean over sigma divides the mean margin by the root sum of squares of the two sigmas, because the two are drawn in separate copies. The restore time runs from the 50% point of the input to the node at 90% of VDD when it rises or 10% when it falls.

#### As drawn

| node | condition | AB = 00 (V) | AB = 01 (V) | AB = 10 (V) | AB = 11 (V) |
|---|---|---|---|---|---|
| gc | tt_025C_1v80 | 1.800 high | 1.800 high | 1.800 high | 0.000 low |
| gc | ss_100C_1v60 | 1.600 high | 1.600 high | 1.600 high | 0.000 low |
| gc | ss_n40C_1v60 | 1.600 high | 1.600 high | 1.600 high | 0.000 low |
| xn | tt_025C_1v80 | 1.800 high | 0.000 low | 0.000 low | 1.800 high |
| xn | ss_100C_1v60 | 1.600 high | 0.000 low | 0.000 low | 1.600 high |
| xn | ss_n40C_1v60 | 1.600 high | 0.000 low | 0.000 low | 1.600 high |

| node, side | condition | level, mean (V) | sigma (mV) | worst (V) | switching point, mean (V) | sigma (mV) | worst (V) | margin, mean (V) | worst (V) | mean over sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| gc, degraded high, MPK off | tt_025C_1v80 | 1.075 | 25.1 | 0.989 | 0.809 | 17.0 | 0.850 | 0.266 | 0.139 | 8.8 |
| gc, degraded high, MPK off | ss_100C_1v60 | 0.863 | 21.3 | 0.809 | 0.759 | 16.9 | 0.800 | 0.104 | 0.009 | 3.8 |
| gc, degraded high, MPK off | ss_n40C_1v60 | 0.792 | 17.5 | 0.740 | 0.701 | 15.6 | 0.740 | 0.092 | 0.000 | 3.9 |
| gc, low | tt_025C_1v80 | 0.000 | 0.0 | 0.000 | 0.809 | 17.0 | 0.772 | 0.809 | 0.772 | 47.6 |
| gc, low | ss_100C_1v60 | 0.000 | 0.0 | 0.000 | 0.759 | 16.9 | 0.722 | 0.759 | 0.722 | 45.0 |
| gc, low | ss_n40C_1v60 | 0.000 | 0.0 | 0.000 | 0.701 | 15.6 | 0.665 | 0.701 | 0.665 | 45.0 |
| xn, high | tt_025C_1v80 | 1.800 | 0.0 | 1.800 | 0.810 | 13.1 | 0.842 | 0.990 | 0.958 | 75.7 |
| xn, high | ss_100C_1v60 | 1.600 | 0.0 | 1.600 | 0.760 | 13.1 | 0.792 | 0.840 | 0.808 | 64.3 |
| xn, high | ss_n40C_1v60 | 1.600 | 0.0 | 1.600 | 0.701 | 12.3 | 0.733 | 0.899 | 0.867 | 73.1 |
| xn, low | tt_025C_1v80 | 0.000 | 0.0 | 0.000 | 0.810 | 13.1 | 0.777 | 0.810 | 0.777 | 61.8 |
| xn, low | ss_100C_1v60 | 0.000 | 0.0 | 0.000 | 0.760 | 13.1 | 0.727 | 0.760 | 0.727 | 58.1 |
| xn, low | ss_n40C_1v60 | 0.000 | 0.0 | 0.000 | 0.701 | 12.3 | 0.672 | 0.701 | 0.672 | 57.0 |

| condition | gc at B fall, 11 to 10, median (ps) | worst (ps) | not restored | slowest step of xn | median (ps) | worst (ps) | not restored |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 183 | 191 | 0 of 100 | B rise, 10 to 11 | 343 | 354 | 0 of 100 |
| ss_100C_1v60 | 235 | 254 | 0 of 100 | B rise, 10 to 11 | 488 | 507 | 0 of 100 |
| ss_n40C_1v60 | 305 | 328 | 0 of 100 | B fall, 01 to 00 | 559 | 591 | 0 of 100 |

#### At the study's chosen point (MPD 0.64/0.18)

| node | condition | AB = 00 (V) | AB = 01 (V) | AB = 10 (V) | AB = 11 (V) |
|---|---|---|---|---|---|
| gc | tt_025C_1v80 | 1.800 high | 1.800 high | 1.800 high | 0.000 low |
| gc | ss_100C_1v60 | 1.600 high | 1.600 high | 1.600 high | 0.000 low |
| gc | ss_n40C_1v60 | 1.600 high | 1.600 high | 1.600 high | 0.000 low |
| xn | tt_025C_1v80 | 1.800 high | 0.000 low | 0.000 low | 1.800 high |
| xn | ss_100C_1v60 | 1.600 high | 0.000 low | 0.000 low | 1.600 high |
| xn | ss_n40C_1v60 | 1.600 high | 0.000 low | 0.000 low | 1.600 high |

| node, side | condition | level, mean (V) | sigma (mV) | worst (V) | switching point, mean (V) | sigma (mV) | worst (V) | margin, mean (V) | worst (V) | mean over sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| gc, degraded high, MPK off | tt_025C_1v80 | 1.075 | 25.0 | 0.989 | 0.809 | 17.0 | 0.850 | 0.266 | 0.139 | 8.8 |
| gc, degraded high, MPK off | ss_100C_1v60 | 0.863 | 21.4 | 0.809 | 0.759 | 16.9 | 0.800 | 0.104 | 0.009 | 3.8 |
| gc, degraded high, MPK off | ss_n40C_1v60 | 0.792 | 17.5 | 0.740 | 0.701 | 15.6 | 0.740 | 0.092 | 0.000 | 3.9 |
| gc, low | tt_025C_1v80 | 0.000 | 0.0 | 0.000 | 0.809 | 17.0 | 0.772 | 0.809 | 0.772 | 47.6 |
| gc, low | ss_100C_1v60 | 0.000 | 0.0 | 0.000 | 0.759 | 16.9 | 0.722 | 0.759 | 0.722 | 45.0 |
| gc, low | ss_n40C_1v60 | 0.000 | 0.0 | 0.000 | 0.701 | 15.6 | 0.665 | 0.701 | 0.665 | 45.0 |
| xn, high | tt_025C_1v80 | 1.800 | 0.0 | 1.800 | 0.810 | 13.1 | 0.842 | 0.990 | 0.958 | 75.7 |
| xn, high | ss_100C_1v60 | 1.600 | 0.0 | 1.600 | 0.760 | 13.1 | 0.792 | 0.840 | 0.808 | 64.3 |
| xn, high | ss_n40C_1v60 | 1.600 | 0.0 | 1.600 | 0.701 | 12.3 | 0.733 | 0.899 | 0.867 | 73.1 |
| xn, low | tt_025C_1v80 | 0.000 | 0.0 | 0.000 | 0.810 | 13.1 | 0.777 | 0.810 | 0.777 | 61.8 |
| xn, low | ss_100C_1v60 | 0.000 | 0.0 | 0.000 | 0.760 | 13.1 | 0.727 | 0.760 | 0.727 | 58.1 |
| xn, low | ss_n40C_1v60 | 0.000 | 0.0 | 0.000 | 0.701 | 12.3 | 0.672 | 0.701 | 0.672 | 57.0 |

| condition | gc at B fall, 11 to 10, median (ps) | worst (ps) | not restored | slowest step of xn | median (ps) | worst (ps) | not restored |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 180 | 189 | 0 of 100 | B rise, 10 to 11 | 433 | 451 | 0 of 100 |
| ss_100C_1v60 | 233 | 251 | 0 of 100 | B rise, 10 to 11 | 612 | 639 | 0 of 100 |
| ss_n40C_1v60 | 302 | 325 | 0 of 100 | B rise, 10 to 11 | 745 | 802 | 0 of 100 |
<!-- end sr16_ha_1 level budget -->
