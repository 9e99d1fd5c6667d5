# cluster-clamp

cluster-clamp compiles one Python description of a voltage-clamp pixel into SPICE, GDS and LEF for SKY130 and IHP SG13G2 at 3.3 V. The pixel is a two-stage op-amp with switched pseudo-resistor feedback for intracellular neural recording. Every cell writes its schematic netlist and its layout from the same parameters in `designs/clamp.toml`, and the layout is drawn by the project's own generators on klayout.db.

## Set-up

Two commands are needed on a fresh machine.

| command | what it does |
| --- | --- |
| `make` | builds the SKY130 cells, runs the project's ring check and signs off SKY130 |
| `make test` | runs pytest, builds every configured kit, runs `signoff run` on every configuration and runs the chain bench at the typical corner (`make chain-sky130`), whose post-processing fails when the chain RC model and the extracted feedback network disagree |

The project needs these tools on the path: `signoff` (the sign-off command), Magic, Netgen, KLayout and ngspice, with the SKY130 and IHP SG13G2 kits under `$PDK_ROOT` (the sizing tests simulate both). Python 3.11 or newer needs klayout, numpy, scipy and pytest. `.ci/run` installs them into a virtual environment outside the tree (a system Python may refuse pip under PEP 668), puts it first on the path, prints `signoff/pending` and runs `make test`, printing the wall and CPU time of each stage. pytest prints the listed misses, the test cases that fail today and stay in as expected failures, with their reasons.

## Sign-off

Only a run of `signoff run signoff/clamp_sky130.toml` whose last line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items listed in `signoff/pending` are not built yet. That list holds every row, cell, fault, view and study of the specification that is not yet met, and no release is cut while it holds a row.

## Cells built

The cells built so far are listed below.

| cell | contents | checked by |
| --- | --- | --- |
| guard_ring | one nfet_g5v0d10v5 in a ptap guard ring on VSS, because LVS judges no cell without a device | signoff drc, lvs and pex; ring check; terminal and ngspice tests |
| pseudo_resistor | two pfet_g5v0d10v5 back to back in two n-wells, MBI follower in a deep n-well, MCS sink on VBC, guard rings | signoff drc, lvs and pex; ring check; terminal and ngspice tests |
| pseudo_resistor_min | the same cell with every device at 0.42/0.5 um, so that DRC judges the spacing of the smallest blocks | signoff drc, lvs and pex; ring check; terminal and ngspice tests |
| mim_array | unit cap_mim_m3_1 capacitors, common centroid, in a ring of dummies whose plates are tied to a named rail (VSS by default, the last port) | signoff drc, lvs and pex; values in ngspice |
| poly_resistor, poly_resistor_large | 100 kOhm and 700 kOhm res_xhigh_po, straight pieces joined in li1, substrate tie on VSS | signoff drc, lvs and pex |
| poly_resistor_2m | 2 MOhm res_xhigh_po for the 2 MV/A feedback, 32 straight pieces | signoff drc, lvs and pex; value in ngspice |
| poly_divider | k = 8 divider of equal 100 kOhm units, the lone unit at the centroid of the seven in series, a dummy at each end | signoff drc, lvs and pex; ratio and total in ngspice |
| mim_cap_6p, mim_cap_40f, mim_cap_55f, mim_cap_1p5 | 6 pF pole-splitting capacitor and the 40 fF, 55 fF and 1.5 pF feedback capacitors, equal cap_mim_m3_1 pieces on one met3 plate under one met4 sheet, nothing below met3 | signoff drc, lvs and pex; 6 pF value in ngspice |
| pseudo_resistor_chain | eight pseudo-resistor cells in series from A to B as one block: neighbouring cells share the n-well of their node (nine n-wells), the sinks sit between the wells, the followers in pockets of one deep n-well on VDD | signoff drc, lvs and pex; ring check; terminal test; ngspice against eight lone cells |
| gain_switch | transmission gates on the FB side of each feedback path and their decode from GSEL1 and GSEL0, 5 V devices at 2/0.5 um except the gate to the divider, 21/0.5 um in three fingers because it carries the divider's current | signoff drc, lvs and pex; ring check; terminal test with the gates' sizes; switches in ngspice at each GSEL setting, the divider's gate under 800 Ohm |
| feedback_chain | the feedback network from FB to IN: the 2 MOhm path with 1.5 pF, the chain with 55 fF, the chain behind the divider with 40 fF from FB, and the gain switch, placed round one routing channel | signoff drc, lvs and pex; ring check; devices and paths at each GSEL setting in ngspice |
| diff_pair | the op-amp's input pair, two nfet_g5v0d10v5 of 60/2 um in four fingers each, ABBA over BAAB with a dummy at both ends of each row, in an isolated p-well tied to the common source | signoff drc, lvs and pex; ring check; finger order read back from the GDS; terminal test; balance and steering in ngspice |
| diff_pair_min | the same generator with 1.4/0.5 um fingers, the narrowest that hold its three tracks, in one row on the substrate, so that DRC judges its tightest spacing | signoff drc, lvs and pex; ring check; finger order read back from the GDS; terminal test |
| current_mirror_load | the PMOS load M3 (diode) and M2, 30/5 um each as two units of two fingers, M3 M2 M2 M3 with dummies, in an n-well ring on VDD | signoff drc, lvs and pex; ring check; finger order read back from the GDS; terminal test; ratio in ngspice |
| current_mirror_bias | the bias mirror MB (diode), M6 and M5 at 1 : 6 : 4 in units of 4/3 um, symmetric about the diode, dummies at both ends | signoff drc, lvs and pex; ring check; finger order read back from the GDS; terminal test; ratio in ngspice |
| opamp_pair, opamp_load, opamp_tail | the op-amp's own pair (66.6/2 um each), load (33/5 um each) and tail mirror (M6 38.1/1.5 um and M5 25.4/1.5 um, no diode, gates on VBN), from the same generators at the sizes of `cluster_clamp.sizing.opamp` | signoff drc, lvs and pex; ring check; terminal test; sizes held to `[sized.sky130]` |
| mim_cps, poly_resistor_rps, poly_resistor_rph | Cps of 4.50 pF as equal pieces on one plate, Rps of 40.1 kOhm and Rph of 4 kOhm | signoff drc, lvs and pex; values held to `[sized.sky130]` |
| poly_resistor_25k, mim_cap_vbc | the 25 kOhm unit of the gain bias generator's dV string and its 10 pF hold capacitor on VBC | signoff drc, lvs and pex |
| opamp | schematic only: the two-stage Miller op-amp from opamp_pair, opamp_load, opamp_tail, M4 (44/5 um), Cps with Rps from the first-stage output to DRV, and Rph from DRV to OUT | terminal test; unity follower and crossed-input case in ngspice; the pixel benches |
| gain_bias | schematic only: four replica chains held at VCLAMP, the dV string on the IDV pin (125 mV at the 1 GV/A tap, 200 mV otherwise), a symmetrical OTA that drives VBC, the VBN diode | terminal test; servo and wrong-sense case in ngspice; the pixel benches |
| clamp_pixel | schematic only: the op-amp, the feedback network from FB to IN and the row switch from OUT to COL, with DRV and FB as separate pins | terminal test; signoff holds it to every row of the specification (items ROW/schematic) with the dc, loop, ac and noise benches |

The ring check (`python3 -m cluster_clamp.checks.ring --kit sky130 GDS GUARDS`) confirms that every device area that the description marks as guarded is enclosed by its own closed ring of tap, contacts and li1 on the named net. A ring whose net also carries the name of another net fails, because the two nets are shorted. A cell that draws device diffusion but marks no area as guarded fails; a cell with no diffusion and no guarded area (the capacitors and poly resistors) has nothing for the check to judge, and the check says so. signoff judges DRC and LVS and does not judge rings.

## Layout of the repository

| path | contents |
| --- | --- |
| cluster_clamp/kits/ | layers, rules and device names of each kit |
| cluster_clamp/geometry/ | MOS, finger-row, contact, tap-ring and routing generators |
| cluster_clamp/primitives/ | the drawn primitive cells, and the common-centroid finger orders of the pair and mirrors |
| cluster_clamp/blocks/ | the chain block, the gain switch, the feedback network, the op-amp, the gain bias generator and the pixel |
| cluster_clamp/checks/ | the ring check |
| cluster_clamp/extract/ | the well perimeter capacitance that Magic's extraction lacks (`make wells-sky130`) and the chain capacitance summary of an extracted netlist |
| cluster_clamp/sizing/ | the EKV fit of each kit's 5 V devices (`python3 -m cluster_clamp.sizing.fit --kit KIT`), the op-amp sizing with its budgets and linear loop model (`python3 -m cluster_clamp.sizing.opamp`, `--write` to update the description, `--compare FOLDER` for the ngspice operating point), the chain RC model, the chain mismatch prediction from the kit's matching terms, the 1 GV/A gain draw of the pixel and gain bias (`python3 -m cluster_clamp.sizing.gain_draw FOLDER`), and the mirror ratio and pair offset study against Pelgrom's law (`python3 -m cluster_clamp.sizing.matching`) |
| models/ | the EKV parameters of SKY130 and SG13G2, generated by `cluster_clamp.sizing.fit` |
| cluster_clamp/netlist.py | the netlister |
| designs/clamp.toml | the description, with the sizing choices in `[sizing]` and the computed sizes of each kit in `[sized.KIT]` |
| benches/ | ngspice decks: the specification's benches of the pixel (`dc`, `loop`, `ac`, `noise`), the 1 GV/A gain draw (`gain_draw`, run with `--samples` outside CI), the cell swing bench, the chain bench (`signoff sim signoff/clamp_sky130.toml chain`), the chain mismatch bench (`chain_mismatch`, run with `--samples` outside CI), the matching bench of the pair and mirrors (`matching`, outside CI) and the finger-line comparison (`finger_lines`) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/, tests/cases/, tests/faults/ | pytest, own inputs and planted faults |
| doc/ | design review table, the pseudo-resistor cell swing study, the SKY130 feedback chain study, the SKY130 matched primitives, the op-amp sizing on both kits and the SKY130 pixel schematic's datasheet |
