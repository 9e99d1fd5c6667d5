===================================
Pseudo-resistor cell swing bench
===================================

1 Cells under test
==================

The bench benches/cell_swing.sp holds one pseudo-resistor cell of each chain with a fixed VBC and terminal B on VCLAMP.
The low-chain cell (pseudo_resistor_wide) is written in the deck with the topology of pseudo_resistor and wider, shorter chain devices.
The main-chain cell is the pseudo_resistor subcircuit built from designs/clamp.toml.
MBI and MCS have the same size in both cells.
The two cells are listed below.

=====================  =========  ====================  ==========  ==========  ==========
Cell                   Chain      PA, PB (W/L, um)      MBI (um)    MCS (um)    Target R
=====================  =========  ====================  ==========  ==========  ==========
pseudo_resistor_wide   low        20 / 0.5              1 / 1       1 / 2       2 MΩ
pseudo_resistor        main       2 / 2                 1 / 1       1 / 2       200 MΩ
=====================  =========  ====================  ==========  ==========  ==========

The small-signal resistance is the 1 mV step from 0 V across the cell divided by the change in current, with B at VCLAMP = 1.65 V.
The large-signal resistance is (V_A − V_B)/I, where OUT is the voltage on A.

2 Running the bench
===================

The models are taken from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.
The deck reads corner.spice and build/spice/pseudo_resistor.spice from the working directory, so no machine path is held in the repository.
corner.spice holds the .lib line and the parameters supply, celsius and corner.
The tt run searches VBC and writes bias.spice, which the ss and ff runs include so that VBC keeps its tt value.
The three runs use the conditions below.

======  ============  ======  ===========
Corner  Temperature   VDD     corner
======  ============  ======  ===========
tt      27 °C         3.3 V   0
ss      85 °C         3.0 V   1
ff      −40 °C        3.6 V   2
======  ============  ======  ===========

The figures in this document were made from the repository root with the command below (ngspice-45, one thread, fixed values).

.. code-block:: sh

   run=$(mktemp -d) && repo=$PWD && PYTHONPATH=$repo python3 -m cluster_clamp.build --kit sky130 --out $run/build pseudo_resistor && cd $run && for c in "tt 3.3 27 0" "ss 3.0 85 1" "ff 3.6 -40 2"; do set -- $c; { printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.param supply=%s celsius=%s corner=%s\n' "$PDK_ROOT" $1 $2 $3 $4; [ $1 = tt ] || echo '.include bias.spice'; } > corner.spice; ngspice -b $repo/benches/cell_swing.sp > $1.log 2>&1; done; echo $run

Each run writes its figures to tt.log, ss.log or ff.log in the printed directory.

3 Bias at tt, 27 °C
===================

VBC was swept from 0.5 V to 1.2 V in 1 mV steps, and the crossing of the target resistance was taken.
The VBC values and the resistance measured at them are given below.

=====================  ============  ===============
Cell                   VBC           R at 0 V
=====================  ============  ===============
pseudo_resistor_wide   0.771706 V    1.9999 MΩ
pseudo_resistor        0.761593 V    199.99 MΩ
=====================  ============  ===============

4 Resistance over the output swing
==================================

OUT was swept outward from VCLAMP in 1 mV steps to 0.45 V and to 3.05 V at tt, 27 °C with VBC fixed.
The resistance at the two swing points is given below, with its ratio to the target.

=====================  ==========  ================  =============  ==========
Cell                   OUT         V_A − V_B         R              R / target
=====================  ==========  ================  =============  ==========
pseudo_resistor_wide   0.5 V       −1.15 V           39.87 kΩ       0.0199
pseudo_resistor_wide   3.0 V       +1.35 V           13.51 kΩ       0.0068
pseudo_resistor        0.5 V       −1.15 V           1.020 MΩ       0.0051
pseudo_resistor        3.0 V       +1.35 V           442.7 kΩ       0.0022
=====================  ==========  ================  =============  ==========

The large-signal resistance first leaves the band of ±10 % around its small-signal value at the voltages across the cell given below.

=====================  ===============  ===============
Cell                   Negative side    Positive side
=====================  ===============  ===============
pseudo_resistor_wide   −62.4 mV         +64.9 mV
pseudo_resistor        −73.6 mV         +77.8 mV
=====================  ===============  ===============

The ratio R / target at further points of the same sweep is given below.
Both cells first read high, by up to 26 % (wide) and 16 % (main) at the points between 0.1 V and 0.2 V across.
Further out the resistance falls steeply, to between 0.38 and 0.56 times its target at 0.5 V across and between 0.012 and 0.056 times at 1 V.

================  ======================  =================
V_A − V_B (V)     pseudo_resistor_wide    pseudo_resistor
================  ======================  =================
−1.15             0.0199                  0.0051
−1.0              0.0559                  0.0125
−0.5              0.560                   0.404
−0.2              1.261                   1.134
−0.1              1.222                   1.165
−0.05             1.062                   1.037
+0.05             1.056                   1.030
+0.1              1.207                   1.150
+0.2              1.232                   1.106
+0.5              0.532                   0.382
+1.0              0.0526                  0.0118
+1.35             0.0068                  0.0022
================  ======================  =================

5 Resistance over process and temperature
=========================================

The small-signal resistance at 0 V across was measured at each corner with VBC held at its tt value.
The resistances and their ratios to the tt value are given below.

======  ==============  ==========  ==============  ==========
Corner  Wide R          Wide ratio  Main R          Main ratio
======  ==============  ==========  ==============  ==========
tt      1.9999 MΩ       1           199.99 MΩ       1
ss      0.4448 MΩ       0.222       32.06 MΩ        0.160
ff      40.97 MΩ        20.5        7.556 GΩ        37.8
======  ==============  ==========  ==============  ==========

6 Gate node and bias floor
==========================

MCS can sink its current only while the gate node G stays at least 4·UT (about 0.1 V) above ground.
The voltage on G with A and B both on VCLAMP and VBC at its tt value is given below.

==========  ========  ========  ========  ========  ========  ========
VCLAMP      Wide tt   Wide ss   Wide ff   Main tt   Main ss   Main ff
==========  ========  ========  ========  ========  ========  ========
1.0 V       0.278 V   0.279 V   0.276 V   0.288 V   0.289 V   0.286 V
1.65 V      0.923 V   0.924 V   0.921 V   0.933 V   0.934 V   0.932 V
2.3 V       1.569 V   1.570 V   1.568 V   1.579 V   1.580 V   1.578 V
==========  ========  ========  ========  ========  ========  ========

The gate sits 0.72 V to 0.73 V below the joined sources in the wide cell at every corner and VCLAMP.

7 Operating-point check at tt, 27 °C
====================================

The small-signal resistance was checked against the operating point of the cells at 0 V across, with A and B both on VCLAMP.
The step moves S by about half its size and MBI carries G with it, but gm and gmbs of PA and PB fall below 1 fS with the drain current at this point.
Each cell is then the two channel conductances in series, R_op = 1/gds(PA) + 1/gds(PB).
The output conductances and the two resistances are given below.

=====================  ============  ============  ============  ============  =============
Cell                   gds(PA)       gds(PB)       R_op          R_step        R_step / R_op
=====================  ============  ============  ============  ============  =============
pseudo_resistor_wide   0.99960 µS    0.99960 µS    2.0008 MΩ     1.9999 MΩ     0.9995
pseudo_resistor        9.9882 nS     9.9882 nS     200.24 MΩ     199.99 MΩ     0.9988
=====================  ============  ============  ============  ============  =============

R_step is the resistance from the 1 mV step, as given in Section 3.
The figures come from the tt run of the command in Section 2 and were read from its log with the command below.

.. code-block:: sh

   grep -E '^(gds|gm|r_op|ratio_op)' $run/tt.log

The two values agree within 0.2 % for both cells, far inside the 10 % needed to catch a factor of 2 or a swapped sense.

8 Findings
==========

One open-loop wide cell biased to 2 MΩ fails the 10 % swing requirement, because it reads 0.0199 times 2 MΩ at OUT 0.5 V and 0.0068 times at OUT 3.0 V, and it leaves the 10 % band within 65 mV of VCLAMP.
With VBC fixed at its tt value, the same cell also fails over process and temperature, reading 0.222 times its tt value at ss, 85 °C and 20.5 times at ff, −40 °C.
The gate node of the wide cell stays at 0.276 V or more at VCLAMP 1.0 V at all three corners, so the bias floor of 0.1 V holds at this VBC.
The main-chain cell behaves the same way at 200 MΩ, with ratios of 0.0051 and 0.0022 at the swing points and 0.160 to 37.8 over the corners.
These results support case S1 of the design review (Section 3).
