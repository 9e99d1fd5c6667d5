===================================
Op-amp sizing on SKY130 and SG13G2
===================================

1 Design
========

Every device of the op-amp is sized in code from EKV parameters fitted to each kit's 5 V devices, and every prediction that the sizing rests on is compared with an ngspice operating point.
The fits come from ``python3 -m cluster_clamp.sizing.fit --kit KIT``, which writes models/sky130_ekv.toml and models/sg13g2_ekv.toml.
The sizes come from ``python3 -m cluster_clamp.sizing.opamp --write``, which prints the budgets below and writes the ``[sized.KIT]`` tables at the end of designs/clamp.toml.
The designer's choices (currents, lengths, inversion coefficients and margins) are the ``[sizing]`` table of the same file, with ``[sizing.sg13g2]`` in place of the common entries on SG13G2.

The sizes of the two kits are given below, from ``python3 -m cluster_clamp.sizing.opamp``.

=========  ===================  ==============  ==============  ==========
Device     Role                 SKY130 (um)     SG13G2 (um)     Current
=========  ===================  ==============  ==============  ==========
M1A, M1B   input pair           66.6/2          63.9/2          3 uA each
M2, M3     PMOS load            33/5            30/5            3 uA each
M4         second stage         44/5            40/5            4 uA
M5         second-stage sink    25.4/1.5        18.48/1.5       4 uA
M6         tail                 38.1/1.5        27.72/1.5       6 uA
MB         VBN diode (array)    6.35/1.5        4.62/1.5        1 uA
Cps        pole splitting       4.50 pF         3.75 pF
Rps        in series with Cps   40.1 kΩ         53.6 kΩ
Rph        phantom zero         4 kΩ            4 kΩ
=========  ===================  ==============  ==============  ==========

The SKY130 op-amp block is built from these sizes: opamp_pair, opamp_load and opamp_tail in designs/clamp.toml hold them, and a test holds the description to the ``[sized.sky130]`` table.
The matched cells of the matching study (diff_pair, current_mirror_load and current_mirror_bias) keep their first-cut sizes.

2 EKV fit
=========

The drain current in saturation follows the EKV interpolation with velocity saturation and mobility reduction.

* F = ln²(1 + exp((Vgs − Vth)/(2·n0·UT))) and IC·(1 + IC/(4·ICcrit)) = F, with Id = I0·(W/L)·IC.
* ICcrit = (1/(4·n0·UT·(θ + 1/(L·Ecrit))))².
* gm is the derivative of that current, Vdsat = 2·UT·√(IC + 0.25) + 3·UT, and gds = Id/(L·VAL).
* The gate-referred flicker noise is KF/(W·L·f^AF).

The equations are those of the reference thesis, Microelectronic design of a pseudo voltage clamp for a 0.18um CMOS-based mesoscale neural interface, Sections 3.1 and 4.2.1, with ICcrit written in its dimensionless form.
Each device is swept from Vgs 0 V to 3.3 V at W = 4 um with 1.65 V and 50 mV from drain to source, and with its source on its bulk, at L = 0.5 (0.45 on SG13G2), 1, 2, 3 and 5 um, at tt, ss and ff and at −40 °C, 27 °C and 85 °C.
The SKY130 runs load the kit's sky130.lib.spice with ngbehavior=hsa, and the SG13G2 runs load cornerMOShv.lib with the kit's OSDI models, as signoff does.

n0, Vth and I0 are fitted at each length to ln Id and ln gm/Id from IC = 0.01 to IC = 30.
ICcrit is then fitted at each length above IC = 1, θ and 1/Ecrit come from a non-negative line through θ + 1/(L·Ecrit) against 1/L, and n0, Vth and I0 are fitted again with that ICcrit.
Where ICcrit does not fall with L the file gives Ecrit as inf (SG13G2 pfet at ff, −40 °C).
Vth at 50 mV (vth_lin) is fitted with n0 and I0 held, for the pseudo-resistor cell at Vds = 0.
VAL is read at IC = 1, KF and AF from ngspice .noise at IC = 1 and L = 2 um, Cox from the gate capacitance of 1 um and 5 um devices fully on, and the overlap from the kit's own figure.

The fit's rms error of Id over the window is at most 6.3 % (SKY130 nfet), 4.5 % (SKY130 pfet), 1.8 % (SG13G2 nfet) and 1.5 % (SG13G2 pfet) over every length and corner, as the files record in id_rms_pct.
The SKY130 nfet_g5v0d10v5 has a rise of gm/Id just below moderate inversion that a constant n0 cannot follow, and it sets the largest error.
A test regenerates the typical corner of both kits and compares it with the committed files.

3 Sizing rules
==============

The rules below are applied in order by ``cluster_clamp.sizing.opamp.size``.

==========  ============================================================================================================
Device      Rule
==========  ============================================================================================================
M1          W from the pair's inversion coefficient at typical (0.2 on SKY130, 0.6 on SG13G2), L = 2 um
M6          W from the tail's inversion coefficient at typical (0.5, 2.0 on SG13G2), widened until the VCLAMP low end keeps 20 mV at every corner
MB, M5      the same length and unit as M6, at 1 : 6 : 4 for MB : M6 : M5
M2, M3      the narrowest W at L = 5 um, and at least 150 um² of gate, that keeps the VCLAMP high end with 20 mV to spare at every corner
M4          the load's length and current density, so that (W/L)4/(W/L)3 = 2·(W/L)5/(W/L)6 holds exactly
Rps         1.75/gm4 at typical on SKY130 (40.1 kΩ) and 2/gm4 on SG13G2, the SKY130 value set by the loop bench at the supply and temperature extremes
Cps         the smallest step of 0.25 pF, from ``cps_min_pf`` up, whose least phase margin over corners, gains and loads is 45° plus 10°; ``cps_min_pf`` is 4.5 pF on SKY130, set by the loop bench
==========  ============================================================================================================

The zero-offset condition is a tested rule: a test fails the sized design if the ratio is more than 1 % off, and the plan's first cut (M4 5/0.5 um, M6 8/1.5 um) breaks it by 1.33 times.
With M4 at the load's length, M4 and M3 carry the same current density at the same Vth, so the condition also holds for the threshold's dependence on L.

4 Budgets
=========

Each budget is computed at the nine combinations of process and temperature, with VDD at 3.3 V for tt, 3.0 V for ss and 3.6 V for ff, by ``python3 -m cluster_clamp.sizing.opamp``.
The worst corner of each is given below for SKY130.

================  ===================================  ==============  =====================  =======
Budget            Expression                           Limit           Worst (corner)         Verdict
================  ===================================  ==============  =====================  =======
VCLAMP low end    Vgs(M1) + Vdsat(M6)                  ≤ 1.0 V         0.978 V (ss, −40 °C)   holds
VCLAMP high end   VDD − Vsg(M3) + Vgs(M1) − Vdsat(M1)  ≥ 2.3 V + 4·UT  2.453 V (slow_hot)     holds
OUT high          VDD − Vdsat(M4)                      ≥ 2.3 V         2.805 V (slow_hot)     holds
OUT low, 2 MV/A   Vdsat(M5)                            ≤ 0.5 V         0.145 V (slow_hot)     holds
supply, 2 MV/A    tail + M5 + chain, worst VCLAMP      ≤ 16 uA         12.54 uA (ss, −40 °C)  holds
supply, 200 MV/A  the same                             ≤ 16 uA         12.54 uA (ss, −40 °C)  holds
supply, 1 GV/A    the same                             ≤ 16 uA         13.40 uA (ss, −40 °C)  holds
supply, tail × 2  the same, tail at twice its width    > 16 uA         16.46 uA (ff, 85 °C)   caught
pixel area        op-amp, network, small parts         ≤ 9200 um²      9403.8 um²             misses
================  ===================================  ==============  =====================  =======

The same for SG13G2 is given below.

==================  ==========  ====================  ==========
Budget              Limit       Worst (corner)        Verdict
==================  ==========  ====================  ==========
VCLAMP low end      ≤ 1.0 V     0.812 V (ss, −40 °C)  holds
VCLAMP high end     ≥ 2.38 V    2.579 V (slow_hot)    holds
OUT high            ≥ 2.3 V     2.743 V (slow_hot)    holds
OUT low, 2 MV/A     ≤ 0.5 V     0.178 V (slow_hot)    holds
supply, 2 MV/A      ≤ 16 uA     11.37 uA (fast_cold)  holds
supply, 200 MV/A    ≤ 16 uA     11.37 uA (fast_cold)  holds
supply, 1 GV/A      ≤ 16 uA     11.38 uA (fast_cold)  holds
supply, tail × 2    > 16 uA     17.29 uA (slow_hot)   caught
pixel area          ≤ 9200 um²  9457.9 um²            misses
==================  ==========  ====================  ==========

The SKY130 budgets at every corner are given below (V, uA and um²).

================  =======  =======  =======  =======  =======  ========  =========  =======  =======
Budget            tt −40   typical  tt 85    ss −40   ss 27    slow_hot  fast_cold  ff 27    ff 85
================  =======  =======  =======  =======  =======  ========  =========  =======  =======
VCLAMP low end    0.950    0.880    0.818    0.978    0.908    0.847     0.922      0.852    0.790
VCLAMP high end   2.818    2.791    2.768    2.503    2.476    2.453     3.132      3.106    3.082
OUT high          3.162    3.130    3.106    2.861    2.829    2.805     3.463      3.432    3.407
OUT low, 2 MV/A   0.096    0.122    0.144    0.096    0.123    0.145     0.096      0.122    0.144
supply, 2 MV/A    12.148   10.616   10.380   12.544   10.689   10.397    11.824     10.555   10.364
supply, 200 MV/A  12.148   10.616   10.380   12.544   10.689   10.397    11.824     10.555   10.364
supply, 1 GV/A    12.890   10.805   10.457   13.403   10.912   10.485    12.464     10.716   10.431
tail × 2, 2 MV/A  18.212   16.696   16.473   18.601   16.762   16.484    17.895     16.641   16.463
tail × 2, 1 GV/A  18.954   16.885   16.550   19.461   16.985   16.572    18.536     16.802   16.530
================  =======  =======  =======  =======  =======  ========  =========  =======  =======

The SG13G2 budgets at every corner are given below.

================  =======  =======  =======  =======  =======  ========  =========  =======  =======
Budget            tt −40   typical  tt 85    ss −40   ss 27    slow_hot  fast_cold  ff 27    ff 85
================  =======  =======  =======  =======  =======  ========  =========  =======  =======
VCLAMP low end    0.766    0.726    0.685    0.812    0.772    0.730     0.717      0.678    0.637
VCLAMP high end   2.948    2.917    2.889    2.638    2.607    2.579     3.256      3.225    3.197
OUT high          3.107    3.075    3.046    2.805    2.772    2.743     3.409      3.376    3.348
OUT low, 2 MV/A   0.133    0.155    0.176    0.135    0.156    0.178     0.131      0.154    0.175
supply, 2 MV/A    11.283   11.056   10.935   11.196   10.990   10.881    11.369     11.126   10.995
supply, 200 MV/A  11.283   11.056   10.935   11.196   10.990   10.881    11.369     11.126   10.995
supply, 1 GV/A    11.291   11.059   10.937   11.205   10.994   10.884    11.375     11.129   10.997
tail × 2, 2 MV/A  17.853   17.544   17.381   17.702   17.430   17.288    18.003     17.664   17.483
tail × 2, 1 GV/A  17.861   17.547   17.383   17.711   17.434   17.291    18.009     17.667   17.485
================  =======  =======  =======  =======  =======  ========  =========  =======  =======

The supply current is the op-amp's tail and second stage, each mirrored from the 1 uA of IBIAS with channel-length modulation at the worst of VCLAMP 1.0, 1.65 and 2.3 V, plus the bias current of the eight chain cells.
A chain cell's current is that of its follower at Vgs = Vc, where Vc gives the two PMOS at Vds = 0 the cell's share of 200 MΩ (2 MV/A and 200 MV/A) or 125 MΩ (1 GV/A).
On SKY130 the chain takes 0.13 uA to 3.2 uA, most at −40 °C, and on SG13G2 under 25 nA.
The tail fault at twice its width is caught with 0.46 uA to spare on SKY130 (ff, 85 °C) and 1.29 uA on SG13G2.

The pixel area is an estimate.
The op-amp's gate area is multiplied by 2.68, the ratio of area to gate area of the three drawn SKY130 matched cells (2358.3 um² for 879 um² of gate, dummies included, read from their description), which gives 2446 um² on SKY130 and 2213 um² on SG13G2.
Cps is a lid over the op-amp (1250 um² and 2500 um² at 2 fF/um² and 1.5 fF/um²), so the larger of the two counts: the op-amp on SKY130 and Cps on SG13G2.
The feedback network is taken as drawn today on SKY130, 6657.9 um², on both kits, with 300 um² for Rps, Rph and the row switch.
Both kits miss 9200 um² by the feedback network's excess over its 5400 um² share, and would hold it at about 8146 um² (SKY130) and 8200 um² (SG13G2) with the network at its share.

5 Loop model
============

The loop model (cluster_clamp.sizing.loop) is a linear nodal circuit of the pixel at each corner, solved at 100 points a decade from 1 Hz to 10 GHz, with a Tian probe between DRV and FB.
The loop gain is Middlebrook's double injection, T = (Tv·Ti − 1)/(Tv + Ti + 2), from a voltage and a current injection at the probe.
The phase margin is the least over every unity crossing.

The op-amp is written device by device, each as gm, gds, Cgs and Cgd from the fit at its nominal current: M1A on IN and M1B on VCLAMP into the mirror, M6's output resistance on the common source, M4 and M5 on DRV, Cps in series with Rps from the first-stage output to DRV, Rph from DRV to OUT, and 20 fF on every inner node.
OUT carries 5 pF, or 0.3 pF for a pixel whose row is not selected.
The electrode is Rs = 100 MΩ to Cel = 5 pF parallel with Re = 1500 GΩ.
The selected feedback path runs from FB through a 2.9 kΩ switch, and the other paths hang on IN with their FB end open.
The network's values come from the extracted SKY130 feedback_chain at the typical corner (the chain bench, VCLAMP 1.65 V), and are used on SG13G2 until its network is drawn.

=============================  ===========================================================
Part                           Model
=============================  ===========================================================
2 MΩ path                      four sections of 2.0013 MΩ in all (2.3044 MΩ at slow_hot, 1.7001 MΩ at fast_cold), 72 fF to ground, 1.5 pF across
chain                          eight cells of 200 MΩ or 125 MΩ in all, 175.4 fF to ground at the inner nodes, 0.83 fF across each cell, 64.1 fF across the chain
1 GV/A divider                 700 kΩ over 100 kΩ, a switch from the tap to the chain, 40 fF from the divider top to IN
IN                             20 fF of wiring and the pair's gate
=============================  ===========================================================

The 72 fF of the 2 MΩ resistor is an estimate (its 724 um² of poly at about 0.1 fF/um²), not an extracted figure.

The least phase margin of each gain and load over the nine corners is given below, from ``python3 -m cluster_clamp.sizing.opamp``.

===================  ===============  ===============  =================  =================
Gain, load           SKY130, Cps      SKY130, Cps/4    SG13G2, Cps        SG13G2, Cps/4
===================  ===============  ===============  =================  =================
2 MV/A, 5 pF         65.6° slow_hot   33.4° slow_hot   56.5° slow_hot     20.7° slow_hot
2 MV/A, unloaded     100.0° fast_cold 59.8°            61.9° fast_cold    38.3°
200 MV/A, 5 pF       83.2°            50.9°            76.7°              38.7°
200 MV/A, unloaded   99.4°            87.3°            99.8°              76.8°
1 GV/A, 5 pF         88.0°            56.3°            82.3°              44.4°
1 GV/A, unloaded     99.4°            88.1°            98.9°              80.6°
===================  ===============  ===============  =================  =================

On SG13G2 the 2 MV/A gain with 5 pF on OUT sets Cps, with its crossover at 1.26 MHz at slow_hot, and with Cps at a quarter of its size every gain falls below 45° with 5 pF on OUT.

On SKY130 the model alone would choose 2.50 pF with Rps at 2/gm4 (45.8 kΩ), which the loop bench found short at the specification's supply and temperature extremes: 33.5° unloaded at ss, −40 °C, 3.6 V, where the loop gain above the Rps zero stays over unity up to about 15 MHz, and 43.9° with 5 pF at ff, 85 °C, 3.0 V (SKY130 pixel schematic, Section 10).
The model keeps Rps at one value over the resistor corners and misses both cases (design review P4).
A grid of Rps from 28 kΩ to 45.8 kΩ and Cps from 2.5 pF to 4.5 pF on the loop bench at those two points showed that a lower Rps cures the cold unloaded case and costs margin in the hot loaded one, which a larger Cps buys back.
Rps = 1.75/gm4 (40.1 kΩ) and Cps = 4.5 pF hold 54.9° or more at all twelve extremes on the bench, so ``[sizing.sky130]`` sets ``rps_gm4 = 1.75`` and ``cps_min_pf = 4.5``, and the model's own choice from that floor is 4.5 pF.
With Cps at a quarter only the 2 MV/A gain falls below 45° in the model (33.4° with 5 pF), and the loop bench reads 29.2° at typical, 85 °C, 3.0 V, so the planted Cps fault is caught at 2 MV/A.
The Cps lid grows to 2250 um², still under the op-amp's area estimate.

6 Checks against ngspice
========================

``python3 -m cluster_clamp.sizing.opamp --compare FOLDER`` runs ngspice .op on the sized op-amp of each kit, one kit line a finger of at most 16 um, with IN on DRV at VCLAMP 1.65 V and 1 uA into MB, at typical, slow_hot and fast_cold.
tests/test_sizing.py holds every figure to its tolerance.
The largest error of each figure over the three corners and the eight devices is given below, as EKV over ngspice.

=================  =========  ===============================  ===============================
Figure             Tolerance  SKY130                           SG13G2
=================  =========  ===============================  ===============================
Id                 5 %        1.3 %                            1.5 %
gm                 15 %       −9.4 % (M5, M6, slow_hot)        +6.4 % (M6, fast_cold)
Vdsat, PMOS        25 %       +14.6 % (M4, slow_hot)           +36.5 % (M4, fast_cold), misses
Vdsat, NMOS        25 %       +117.6 % (M1, slow_hot), misses  +24.3 % (M5, fast_cold)
Vgs of M1, M3, MB  5 %        −1.0 %                           −1.0 %
op-amp supply      5 %        +1.2 %                           +1.4 %
=================  =========  ===============================  ===============================

The Vdsat comparison misses on both kits.
On SKY130 every NMOS sits near weak inversion, where BSIM4's vdsat tends to 2·UT/Abulk (about 52 mV for the pair), while the EKV figure tends to 4·UT.
On SG13G2 the PMOS load and M4 sit at IC of about 8, where PSP's vdss is 0.170 V and the EKV figure 0.228 V at typical.
The two figures are different quantities there, and the tests list the 24 cases (device and corner) as misses rather than pass them.
A probe, not kept in the repository, swept each device's drain at its operating Vgs and found that the SKY130 NMOS reaches 98 % of the line through its saturated region only at 0.24 V to 0.31 V, against 0.09 V to 0.15 V from EKV, because the drain voltage still lowers the threshold there.
That agrees with the tail's 14.8 % ratio error at VCLAMP 1.0 V and ss, −40 °C in the matching study, so the VCLAMP low end of Section 4 is optimistic on SKY130, and the clamp error benches of the pixel are the judge of it.

The loop model is compared with ngspice ac on the same linearized circuit, written from the model as R, C and G elements with the probe as a voltage and a current source, and the Tian formula written in the deck's own control script.
At slow_hot on SKY130 (2 MV/A, 5 pF) and on SG13G2 (200 MV/A, unloaded) the two loop gains agree within 0.1 % at every frequency and the margins within 0.2° (tests/test_loop.py).
The double injection is also compared with the return ratio of a transconductor and divider worked by hand.

KF and AF, fitted on a 4/2 um device at IC = 1, and VAL are compared with ngspice .noise and .op of an 8/3 um device at IC = 0.5 on both kits, within a factor of 1.5 at 10 Hz and within 30 % (tests/test_ekv.py).

The chain bias model is compared with an ngspice operating point of one cell at the EKV Vc, at typical.
The cell reads 37.4 MΩ on SKY130 and 29.2 MΩ on SG13G2 against the 25 MΩ that the model sets, and the follower carries 49.0 nA and 1.17 nA against 50.4 nA and 0.53 nA.
The EKV fits leave Vth of the chain PMOS about 17 mV low in deep weak inversion on SKY130, and the SG13G2 follower sits near IC = 0.003, below the fit window, where the model gives half of ngspice's current.
The test holds each figure within a factor of 1.6 and lists the SG13G2 follower as a miss.

7 Open items
============

The row cluster_clamp:sizing:ekv_gmid stays in signoff/pending, because the Vdsat comparison misses on both kits.
The pixel area estimate misses 9200 um² on both kits until the feedback network is packed.
The chain's bias current is an estimate within a factor of 1.6 of ngspice on SKY130.
The network values on SG13G2 are SKY130's, and the 2 MΩ resistor's capacitance is an estimate.
The device capacitances of the loop model (two thirds of the channel scaled by IC/(IC + 1), and the overlap) are not compared with ngspice, and the pixel's loop bench is the judge of the margins.
