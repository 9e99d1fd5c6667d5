=============
Design review
=============

1 Scope
=======

The tables below record each finding of the design review of the plan and each case of a second review, with the failing case, its severity, the fix taken and the test or run that covers it.
The findings keep the numbers R1 to R17 of the design review of the plan, and each fix is described in the plan at the section given with it.
Only the SKY130 foundation cells, the feedback network and the pixel's schematic are built so far, so many rows name the bench or test that will cover them once their block exists.

2 Findings of the plan review
=============================

The findings of the design review of the plan are listed below, each with the section of the plan that now holds its fix.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 (Section 2.1)
     - Sensing FB at OUT behind Rph removes the phantom zero, and pm_2m fell from 41.3° to 36.5°.
     - serious
     - The feedback is taken at DRV ahead of Rph, and the Tian probe sits between DRV and FB.
     - On the schematic. The loop bench opens the pixel between DRV and FB with a Tian probe, and the pm rows hold at every gain, VCLAMP and corner (SKY130 pixel schematic, Section 6). The rows stay open until the pixel is extracted.
   * - R2 (Section 2.3)
     - At 2 MV/A the chain needs Vc of up to 1.26 V, so at VCLAMP 1.0 V its gates would sit at or below ground.
     - serious
     - A 2 MΩ poly resistor serves 2 MV/A (case S1), the divider keeps the main chain near VCLAMP at 1 GV/A, and the replica is held at VCLAMP.
     - In part. The 2 MΩ resistor and the divider are drawn in feedback_chain and signed off. The Vc floor of the chain bench and the ac bench transimpedance at VCLAMP 1.0, 1.65 and 2.3 V are not built yet.
   * - R3 (Section 2.3)
     - With N = 8 a 1 nA step at 1 GV/A read 19.7 % to 24.4 % high.
     - serious
     - At 1 GV/A the main chain is fed from a k = 8 poly divider and biased at 125 MΩ, so each cell sees 16 mV.
     - In part. The divider is drawn as poly_divider, and its tap sits at 0.12503 of the span from BOT to TOP in ngspice at tt (tests/test_poly_divider.py). The chain bench R(V) behind the divider and array_gain in both directions are not built yet.
   * - R4 (Section 4)
     - The array bench drew current out of IN, while a step into IN at VCLAMP 1.65 V took OUT to 0.28 V at tt.
     - serious
     - Steps go into IN as specified and are repeated out of IN, at VCLAMP 1.65 V.
     - Not built yet. array_gain and array_crosstalk will cover it.
   * - R5 (Section 2.4)
     - A one-cell replica of 0.42/0.5 um devices has σR/R = 32 %, and the array bench in CI has no mismatch.
     - serious
     - The replica is a whole N-cell chain of cells with W·L ≥ 4 um², and the chain study draws 30 samples of the 1 GV/A gain for σ ≤ 3 %.
     - In part. tests/test_pseudo_resistor.py checks the default chain device size of W·L ≥ 4 um². The replica chain and the 30-sample draw are not built yet.
   * - R6 (Sections 2.2 and 2.5)
     - At ss and 85 °C M1 left saturation at 2.27 V, for 44.9 mV of clamp error at VCLAMP 2.30 V.
     - serious
     - M2 and M3 are 30/5 um, the balance condition is a tested sizing rule, M6 runs in weak inversion, and headroom is worked at 85 °C and −40 °C.
     - On the schematic. The clamp_error rows hold at slow_hot over VCLAMP 1.0 V to 2.3 V with the 30-sample draw (SKY130 pixel schematic, Section 5), and tests/test_pixel_blocks.py holds the balance condition in the op-amp's cells. The rows stay open until the pixel is extracted.
   * - R7 (Sections 2.2 and 9.3)
     - Without Cf the 2 MV/A margin was 13° to 51°, and with Rps at 200 kΩ the Cps/4 fault still left 50° or more.
     - serious
     - Cf stays in circuit at 2 MV/A, Rps is near 100 kΩ with Cps of 3 pF to 4.5 pF, and the sizing code prints the margin at Cps/4.
     - On the schematic. The pm rows hold with Cf in circuit at 2 MV/A, and the pole_split_quarter fault (Cps at 0.625 pF) fails pm_2m in every sign-off run.
   * - R8 (Section 9.1)
     - 45 minutes on 8 cores fits 60 minutes on 2 cores only if at most 40 CPU-minutes run in parallel.
     - serious
     - The budget is about 90 CPU-minutes, with "c" extraction where resistance is not needed and each fault rebuilding only what its patch touches.
     - In part. CI prints the wall and CPU time of each stage through .ci/run. The 60-minute budget for the full design is not exercised yet, because most blocks are not built.
   * - R9 (Section 7)
     - The SG13G2 coefficients were never compared with Magic, and a height slip gives Metal1 area capacitance 2 times high or 25 % low.
     - serious
     - The same code computes the coefficients of both kits from their layer stacks, and the same structures are compared with Magic within 10 % on both kits.
     - Not built yet. The extractor tests on both kits will cover it.
   * - R10 (Section 9.3)
     - The doubled tail was judged at 200 MV/A, where it drew only 16.0 uA to 16.5 uA.
     - minor
     - The fault must fail the idd row at the gain with the largest chain current (expected idd_2m), and the sizing code prints the catch margin.
     - Not built yet. The tail fault entry will cover it.
   * - R11 (Section 2.5)
     - Rs adds 0.25 mV from 1 Hz to 10 kHz, more than the 0.18 mV of Rf, and the budget left it out.
     - minor
     - The budget counts 0.34 mV at 85 °C before the op-amp, whose share is at most 0.45 mV.
     - Not built yet. The noise_200m row will cover it.
   * - R12 (Section 4)
     - A correct crosstalk figure is near 1e-9 % and of either sign, so signoff can fail it.
     - minor
     - The bench prints the absolute value and lists crosstalk_pct in as_printed.
     - Not built yet. array_crosstalk will cover it.
   * - R13 (Section 6)
     - The datasheet read the signoff report folder, which every run empties at its start.
     - minor
     - The datasheet is generated from the committed copy of spec/values.csv and compared by [[rebuilt]].
     - Not built yet. The rebuilt check will cover it.
   * - R14 (Section 5)
     - Re = 1500 GΩ blocks the DC current of the emulator, and G·Rs = 0.1 takes 9 % of the 10 % limit.
     - minor
     - The emulator connects straight to IN in place of the electrode model.
     - Not built yet. The emulator_g row will cover it.
   * - R15 (Section 3)
     - The ring check looked for metal1 while the SKY130 ring is drawn in li1.
     - minor
     - One kit-table entry names the ring conductor for both the generator and the check.
     - On SKY130, tests/test_ring.py and the removed-guard-ring fault. The SG13G2 half is not built yet.
   * - R16 (Section 7)
     - signoff runs netgen after Magic on both kits, not KLayout for SG13G2 LVS.
     - minor
     - A pending row whose reason starts with 'tool:' stays open, and the KLayout LVS deck of the kit runs on every SG13G2 cell in CI.
     - Not built yet. The SG13G2 KLayout LVS step in CI will cover it.
   * - R17 (Section 9.3)
     - A gap cut to zero merges the two n-wells of a cell, which DRC accepts.
     - minor
     - The patch leaves a gap above zero and below the rule (1.27 um on SKY130, 1.8 um in NW.b1 on SG13G2).
     - The SKY130 cut n-well gap fault, caught by drc. The SG13G2 fault is not built yet.

The SKY130 foundation holds the kit table, the guard_ring and pseudo_resistor cells, the ring check and the sign-off configuration signoff/clamp_sky130.toml.
The kit table names li1 as the ring conductor, and both the guard-ring generator and the ring check read that entry.
The ring tests expect a closed ring to pass, and a gap of one contact pitch, a wrong net and a missing or garbled GDS to fail.
The configuration plants three faults.
A removed guard ring is caught by the ring check, one cell shorted inside the pseudo_resistor_chain block by lvs, and a cut n-well gap of more than zero and less than 1.27 um by drc.

3 Cases from the second review
==============================

These cases come from the second reading of the plan in the plan's design review (Section 4), which worked them by hand, with a distributed RC model or in short ngspice runs. Case S1 was also simulated here on one pseudo-resistor cell with the swing bench (Pseudo-resistor cell swing bench, Sections 4 and 5).
A case whose block is not built yet stays in the reason of that block's row on the open list, or of the row that will measure it.
The table gives the section of the plan that holds each fix.
The figures of the feedback network come from the pytest runs named with them, at tt, and from ``signoff run signoff/clamp_sky130.toml``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1 (Section 2.3)
     - One open-loop pseudo-resistor cell set the 2 MV/A gain. The wide 20/0.5 um cell biased to 2 MΩ held ±10 % only within about ±65 mV across it, read 0.020 and 0.007 times its value at OUT 0.5 V and 3.0 V, and moved by 0.22 and 20.5 times at ss and ff with VBC fixed, while every binding row could still pass.
     - The 2 MV/A path is a 2 MΩ res_xhigh_po resistor with no bias, in parallel with 1.5 pF, switched in at GSEL 00.
     - In part. The resistor reads 1.99914 MΩ in ngspice against 2 MΩ (tests/test_poly_resistor.py), and the feedback network passes 24.98 nA for 50 mV at GSEL 00 (tests/test_feedback_chain.py). The chain bench puts the extracted 2 MΩ path at 2.0013, 2.3044 and 1.7001 MΩ at typical, slow_hot and fast_cold (SKY130 feedback chain study, Section 4). The 2 MV/A transimpedance of the pixel at VCLAMP 1.0, 1.65 and 2.3 V (ac bench) is not built yet; the open row bw_2m carries the case.
   * - S2 (Section 9.2)
     - Phase margin was judged only with 5 pF on OUT, but a deselected pixel drives only an open switch. At 2 MV/A with Rps of 100 kΩ, the estimate put the crossover near 50 MHz and the margin at about 15° to 25°.
     - The loop bench runs every gain with OUT unloaded as well as with 5 pF and reports the worst margin, and Rps is held near 2/gm4.
     - On the schematic. The unloaded margins are 68.9° or more at every gain and corner, and the least of each gain is set with 5 pF on OUT (SKY130 pixel schematic, Section 6).
   * - S3 (Section 2.4)
     - The mismatch draw for the 1 GV/A limit left out the servo amplifier offset. A 3 mV offset shifts every gain by 6 % at a ΔV of 50 mV.
     - ΔV is the chain's full drop at the largest signal (125 mV), and the 30-sample draw is repeated with the whole gain_bias and one pixel, systematic error plus 3σ within 10 %.
     - Not met. gain_bias exists as a schematic with dV at 125 mV, and the draw with it and one pixel gives systematic plus 3σ of 27.4 % at typical and 36.7 % at fast_cold, with a servo share of 0.94 % (SKY130 pixel schematic, Section 9). The gain_bias and chain study rows carry the case.
   * - S4 (Sections 2.3 and 3)
     - Cells drawn one by one need two n-wells and a deep n-well each, and a deep n-well must stay 4.5 um from every n-well on a chain node and 6.3 um from the next deep n-well, so the chain was about twice the size it needs.
     - The chain is one block, pseudo_resistor_chain. PB of cell k and PA of cell k + 1 share the n-well of node k, so eight cells use nine n-wells, and the eight followers sit in pockets of one deep n-well on VDD, between n-well strips. The sinks sit between the wells.
     - tests/test_chain.py counts nine chain n-wells, one deep n-well and eight pockets in the GDS, and finds the chain within 0.05 % of eight lone cells at its 200 MΩ point (VBC 0.76 V). signoff drc, lvs and pex pass on the block. The block is 117.69 by 19.04 um, 280.1 um² per cell against 355.4 um² for one cell of the same 8/1 um sizes drawn alone; the single pseudo_resistor cell of 2/2 um devices is 301.61 um².
   * - S5 (Section 2.4)
     - With σ = 3 % for the chains and 0.8 % for the servo, the 1 GV/A gain reached 11.3 % at 3σ, and 2/2 um cells (7 % each) against a one-chain replica gave 10.5 % from mismatch alone.
     - The σ of the gain is split as 1.8 % for the pixel chain (cells of at most 5 %), 0.9 % for a replica of four chains and 0.8 % for the servo, 8.6 % in all. The chain devices are 8/1 um, twice the gate area of 2/2 um.
     - Not met. The chain study's 30-sample draw of the extracted first cut gives 22.0 % per cell, 8.20 % for the pixel chain and 3.70 % for the replica, with the 1/1 um follower as the largest part, and the kit's matching terms predict 21.5 %, 7.61 % and 3.81 %. Cells of 24/3, 7/7 and 4/12 um meet the split (4.15 %, 1.72 % and 0.68 %) in a feedback network of 17630 um², over the 9200 um² pixel (SKY130 feedback chain study, Section 10). The draw with gain_bias and one pixel gives 6.0 % for the pixel chain and 3.8 % for the replica at typical (SKY130 pixel schematic, Section 9). The chain study row carries the case.
   * - S6 (Sections 2.3 and 2.5)
     - The 200 MV/A bandwidth row added the chain's capacitance to Cf. Capacitance to ground takes about C/6 from Cf in a distributed RC line, and the transimpedance peaks once C exceeds about 4·Cf.
     - Cf lies between a quarter of the chain's capacitance to ground and about 55 fF at the high-capacitance corner, which caps that capacitance near 200 fF. The first cut was 40 fF at 200 MV/A and at 1 GV/A.
     - In part. The chain bench measures 161 fF to 188 fF from the chain's path nodes to ground on the extracted block with the well perimeter added, so the 200 MV/A Cf was raised to 55 fF (64 fF to 73 fF as built). The extracted feedback network then peaks by 1.01 to 1.08 times at the three corners and 1.19 times at the crossing, with its −3 dB point at 20.9 kHz or more (SKY130 feedback chain study, Sections 7 and 8). On the pixel schematic bw_200m reads 10.3 kHz or more with no peaking and noise_200m holds (SKY130 pixel schematic, Sections 7 and 8); both rows stay open until the pixel is extracted.
   * - S7 (Section 2.2)
     - With Rps near 3/gm4 a quarter-size Cps still left 56° loaded, so the Cps fault would escape, and at 1/gm4 with 3 pF the loaded margin was 41°.
     - Rps is held near 2/gm4, where Cps from 3 pF to 6 pF gives 71° to 90° loaded and a quarter-size Cps falls to 41°.
     - Not built yet. The pm rows and the pole_split_quarter fault carry the case.
   * - S8 (Section 2.3)
     - A PMOS switch with its gate at ground has Vsg near \|Vtp\| when FB sits between 0.5 V and 1.0 V, so it is nearly off there.
     - Every feedback switch is a transmission gate of 2/0.5 um devices, decoded in the gain_switch block from 5 V devices.
     - tests/test_gain_switch.py measures every selected gate below 20 kΩ and every other one above 1 GΩ at FB 0.5, 1.0, 1.65, 2.3 and 3.0 V; the worst conducting gate reads 6.27 kΩ at FB 2.3 V. The ac bench at VCLAMP 1.0 V is not built yet.
   * - S9 (Section 2.3)
     - 200 MΩ may be out of reach at VCLAMP 1.0 V at ss, −40 °C, where one 8/1 um cell reached 15.9 MΩ with VBC at the rail.
     - The first cut is 8/1 um, and the chain study sizes W/L for this crossing and runs the chain bench there.
     - In part. The extracted chain reaches 6.48 MΩ per cell at the crossing, below both 16 MΩ and 25 MΩ, but its gates sit at 37 mV to 54 mV against 4 UT = 80 mV. Sizes of 16/0.5 and 12/0.75 um were tried, and neither holds both the floor and 200 MΩ at slow_hot (SKY130 feedback chain study, Sections 3, 6 and 9). The crossings row carries the case.
   * - S11 (Section 7)
     - Magic's SKY130 extraction carries n-well area capacitance and no perimeter term, so the extracted chain lacks much of its capacitance to ground.
     - The chain study compares one node with the kit's diode at its bias, and a project script adds each well's perimeter part to every bench on the extracted chain, as a 'tool:' row.
     - In part. cluster_clamp.extract.wells writes the perimeter part from the GDS as capacitance with no DC path, following the kit diode's sidewall law (tests/test_wells.py checks it in ngspice). Node N4 reads 7.83 fF in Magic against 15.70 fF for the kit's diode at 1.65 V, and the perimeter part adds 90 fF over N1 to N7 at typical (SKY130 feedback chain study, Section 7). The own extractor and SG13G2 are not built yet.

4 Cases from the review of the foundation cells
===============================================

A review of the landed SKY130 foundation cells found the six cases below, each seen in a run or read in the code.
Each was repaired, and each repair is held by the test or run named with it.
The areas are the figures of ``signoff run signoff/clamp_sky130.toml``, and the resistances come from the ngspice test in tests/test_terminals.py at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Repair
     - Covered by
   * - 1
     - The smallest 6 pF mim_array took about 7840 um² against the 3000 um² budget of Cps, a 20 fF capacitor took 242 um², and met2 ran under every column.
     - A plain capacitor, mim_cap, puts equal capm pieces at capm.2a on one met3 plate under one met4 sheet, with nothing below met3. It chooses the squarest outline and then the least area. The 6 pF cell is 2 by 2 pieces of 27.235 um in 3090 um², and the 40 fF cell is one piece in 21.2 um². The dummies of mim_array sit on a named rail (VSS by default) inside the cell.
     - tests/test_mim_cap.py (6 pF within 3300 um², 40 fF within 80 um², pieces pinned to T and B by extraction, nothing below met3, 6 pF on the kit model in ngspice within 5 %), and drc, lvs and pex of mim_cap_6p and mim_cap_40f.
   * - 2
     - Each block was spaced only against the block just before it. With every device at 0.42/0.5 um the n-well of PB landed 3.995 um from the deep n-well of MBI, against 4.5 um in nwell.7.
     - Each block is spaced against every block already placed, which puts that gap at 4.5 um.
     - pseudo_resistor_min, built at the smallest legal sizes and judged by signoff DRC on every landing.
   * - 3
     - No test tied a cell to its circuit, so a wrong device list passed LVS.
     - Every device's terminals in guard_ring, pseudo_resistor and pseudo_resistor_min are compared with the circuit. The pseudo_resistor netlist is run in ngspice with A and B at 1.65 V while VBC is swept from 0 V to 1.5 V. Its small-signal resistance falls from 1.6 TΩ through 25 MΩ at VBC 0.86 V to 215 kΩ, and at the crossing it draws 1e-17 A from its ends. The pseudo_resistor_min cell crosses 25 MΩ at VBC 0.72 V. The nfet of guard_ring conducts 47 uA with its gate at 3.3 V and 0.1 V across it.
     - tests/test_terminals.py. The case with MBI's gate and drain swapped is kept and must fail. The run shows that this cell is not open, because it also falls through 25 MΩ (at VBC 0.67 V). It draws 4.0 nA of sink current from its ends there, about 90 times the 43 pA that 1 mV drives through it, and the test fails it on that current. An open cell and a shorted cell fail on the resistance.
   * - 4
     - The ring check's contact-reach test sat 0.15 um from the limit. The implant branch, a conductor off its tap and an inverted area were never tested, and a ring whose net also carried another port's name passed.
     - A ring whose net carries any other name fails as joined nets. A tap that lies partly under the other implant fails too.
     - tests/test_ring.py, with gaps between contacts of 1.19 um and 1.20 um that pass and 1.21 um that fails, an implant cut from a ring, li1 off its tap, inverted and empty areas, rings joined in li1 and in met1, and a tap painted with the other implant.
   * - 5
     - The removed-ring fault kept the ring's li1 tie and drew the ring into an unplaced cell, so the patched GDS also broke DRC and held a second top cell.
     - The patch leaves out the ring of MCS and its tie together. The block keeps the ring's outline, so nothing else in the cells moves.
     - The removed_guard_ring fault entry, caught by the ring check. The patched cells pass ``signoff run --only drc`` (8 of 8) and hold one top cell each.
   * - 6
     - The ring check held the SKY130 layer stack, the poly resistor held the kit's resistor models, and several geometry files held the 0.005 um grid.
     - The kit table holds the grid, the resistor models and widths, the ring's conductor stack and the label layers. The guard_ring cell's class is named GuardRing, and the resistor generator no longer speaks of a serpentine.
     - The whole test suite, which reads these entries from the kit table. The refactor left every drawn shape and netlist of the landed cells unchanged, as an XOR of the GDS before and after showed.

Magic's extraction, as signoff runs it, puts 259 fF from T to B in mim_cap_6p beside its four devices.
That is the met4-over-met3 overlap term over the whole met4 sheet, including the part above the capm pieces, where the top plate lies between the two metals.
A bench on the extracted cell therefore reads Cps about 4 % high.
The kit's KLayout deck also flags a capm whose edge crosses diffusion, tap, poly, li1 or met1 (capm.10), so a capacitor placed over devices must keep its piece edges off those shapes.

5 Cases from the review of the landed feedback network
======================================================

A review of the landed feedback network and the chain study found the cases L1 to L5 below (design review, Section 5), and a review of the pixel's datasheet case L6.
Each is listed with the repair taken and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Repair
     - Covered by
   * - L1
     - feedback_chain is 124.8 by 53.4 um (6657.9 um²), 72 % of the pixel, while its parts sum to 4591 um².
     - Not repaired here. The MIM lids, the packed lower row and the folded follower pockets belong to the packing of the network.
     - Not covered yet. The sizing code's area estimate prints the miss (9403.8 um² against 9200 um²), and the pixel_area row stays in signoff/pending.
   * - L2
     - The well perimeter include wrote the kit's junction diodes, across which ngspice puts gmin, so the 1 GV/A rest offset read 7.46 mV at gmin 1 pS and 14.92 mV at 2 pS.
     - The include writes each well's perimeter part as a behavioural capacitor that follows the kit diode's sidewall law at the node's bias, with no DC path and no gmin. The first include's diodes also kept a 5 nm strip of area whose series resistance tied each node to its junction through about 1e8 S, so ngspice lost nanoamps of KCL on the gate nodes; that was the cause of the 200 MV/A shift of case P12, and it is gone with the diodes.
     - In part. The chain bench takes gmin as a parameter; at VCLAMP 1.65 V the rest offset reads −0.3 µV at 1 pS and −0.1 µV at 0.1 pS at typical, and +0.583 mV and +0.311 mV at slow_hot, where a part of about 0.3 mV does not scale with gmin and is absent on the schematic. At VCLAMP 1.0 V and 2.3 V it still scales with gmin (−1.308 and +1.313 mV at 1 pS, −0.132 and +0.130 mV at 0.1 pS), and the schematic gives the same figures, so it comes from the kit's own device junctions, most likely those of the open 2 MΩ path's switch, and not from the include; this is listed. The VBC for 200 MΩ now agrees with the schematic within 0.1 mV at typical (SKY130 feedback chain study, Section 12). tests/test_wells.py holds the capacitor to the kit diode in ngspice and to a calculation, and checks its zero DC current.
   * - L3
     - The chain RC model counted CF200M twice at 1 GV/A (2.64 kHz against the bench's 3.04 kHz), inside a 20 % tolerance.
     - CF200M is counted once, through cf_built_1g, and the −3 dB tolerance is 5 % at both gains.
     - The chain bench's post step at typical in CI. The model agrees within −1.2 % and −0.7 % at 200 MV/A and 1 GV/A at typical, and within 1.8 % at slow_hot, fast_cold and the crossing (SKY130 feedback chain study, Section 8). tests/test_chain_rc.py and tests/test_chain_caps.py fail the old construction (2.65 kHz) and cases just past 5 % at each gain.
   * - L4
     - The 2/0.5 um gate from FB to the divider top carried the divider's current and dropped 6.1 mV at FB 2.66 V, +0.66 % on the 1 GV/A gain.
     - The divider gate of the gain switch is 21/0.5 um in three fingers of 7 um for both devices, still at the FB side, with its own width entries in the description. At 20.01/0.5 um its on-resistance is 121 Ω to 564 Ω over FB 0.5 V to 3.0 V, 0.07 % of the 800 kΩ divider or less, and 21 um reads lower still. gain_switch grows from 443.6 um² to 780.1 um² and feedback_chain from 6657.9 um² to 6742.2 um². The 20.01 um build voided two of the pixel's runs at the extremes on overflows, so 21 um is kept.
     - tests/test_gain_switch.py holds the divider gate under 800 Ω with cases just past it, and tests/test_terminals.py pins its size. The chain bench at typical reads the 1 GV/A small-signal transimpedance at 1.00085, 1.00101 and 1.00144 GΩ at VCLAMP 1.0, 1.65 and 2.3 V against 1.00273, 1.00425 and 1.00855 GΩ before, and at the crossing within 0.17 % of 1 GV/A. At VCLAMP 1.65 V the 1 nA steps now read +1.02 % into IN and −1.24 % out of IN against 1 GV/A, the chain's own nonlinearity (SKY130 feedback chain study, Section 5). On the new build the chain bench at slow_hot and fast_cold stops on operating points that do not converge or go astray (design review S15), so the new step errors at those corners are not given; this is listed.
   * - L5
     - The input range that the bias floor leaves was not stated.
     - The chain bench reads UT from the run's temperature, prints the lowest gate at rest and its margin over 4·UT at each gain and VCLAMP, and sweeps FB to find the input current at which the lowest gate reaches 4·UT. The post step cluster_clamp.extract.chain_floor prints the margins, the ranges and a verdict; a floor miss is printed and does not end the run.
     - tests/test_chain_floor.py (floor just met and just missed, the crossing on both sides, the lowest of eight gates in both orders, a recorded sweep, missing and garbled inputs, and the temperature reading in ngspice at −40, 27 and 85 °C). At typical every margin is +149 mV or more, and the 200 MV/A range into IN is 0.91, 3.58 and 6.44 nA at VCLAMP 1.0, 1.65 and 2.3 V with the well include as capacitance (0.91, 3.48 and 6.09 nA with the first include). At the crossing the floor misses at VCLAMP 1.0 V (54.5 mV at 200 MV/A and 37.2 mV at 1 GV/A, against 80.4 mV), which the crossings row of signoff/pending carries (SKY130 feedback chain study, Sections 5 and 6).
   * - L6
     - The datasheet put the gain's corner error on dV at every VCLAMP and gave no input range.
     - Names VCLAMP 1.65 V, the failing crossings and the 200 MV/A input range.
     - SKY130 pixel schematic, Sections 1, 3 and 11; no run.

The review's smaller points were taken as follows.
The chain mismatch script judges each void sample against the largest and least of the valid ones, where the void run printed its figures before the error (tests/test_mismatch.py); the 34-sample draw at typical voided none.
The reported perimeter figure is read on the network's own nodes N1 to N7, and the post step fails the run when the include's capacitor on N4 differs from the kit diode's perimeter part by more than 2 % at any VCLAMP.
